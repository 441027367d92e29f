Ankora CMFB preset check

.include ../circuits/ankora_bias.spice
.include ../circuits/ankora_int1.spice
.include ../circuits/ankora_ota1.spice
.include ../circuits/ankora_int2.spice
.include ../circuits/ankora_ota2.spice
.include sg13g2_stdcell.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* Supply the core and the bias separately
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vcm vcm_source 0 0.6
rvcm vcm_source vcm 100

* Enable the macro and hold the integration phase
ven en 0 {vdd}
vpd pd 0 0
vrst rst 0 0
vphi1 phi1 0 0
vphi1b phi1_b 0 {vdd}
vphi1e phi1e 0 0
vphi2 phi2 0 {vdd}
vphi2b phi2_b 0 0
vaudio audio 0 0
bbr br 0 V = v(audio)*v(vdd)

* Place the bias generator
xbias en vcm ib1 ib2 vcmfb1 vcmfb2 vcmi ready vddb vss ankora_bias

* Place both integrators as in the macro
* The DAC, the adder and the flash are left out, because in this phase they add only
* capacitance and open switches to these nets.
xint1 topp topn sum1p sum1n v1p v1n vcmi vcm phi2 rst vdd vss ankora_int1
xota1 sum1p sum1n v1n v1p br br br phi1 phi1_b phi2 phi2_b rst vcm vcmfb1 ib1 pd vdd vss ankora_ota1
xint2 v1p v1n sum2p sum2n v2p v2n vcmi vcm phi1 phi1e phi2 rst vdd vss ankora_int2
xota2 sum2p sum2n v2n v2p phi1 phi1_b phi2 phi2_b rst vcm vcmfb2 ib2 pd vdd vss ankora_ota2

* Hold the inputs at VCMI and the outputs at VCM
* Both OTA loops are opened this way, so every point converges at once. The control voltage
* that an OTA needs is where the current holding its outputs crosses zero.
esum1p sum1p 0 vcmi 0 1
esum1n sum1n 0 vcmi 0 1
esum2p sum2p 0 vcmi 0 1
esum2n sum2n 0 vcmi 0 1
eout1p v1p 0 vcm 0 1
eout1n v1n 0 vcm 0 1
eout2p v2p 0 vcm 0 1
eout2n v2n 0 vcm 0 1

* Sweep both control nodes from one source
vctrl ctrl 0 0.5
vctrl1 xota1.ctrl ctrl 0
vctrl2 xota2.ctrl ctrl 0

.control
set num_threads=1

* Sweep with one OTA1 branch (EMG)
echo "cmfb_preset: sweeping the control nodes with one OTA1 branch"
dc vctrl 0.2 1 1m
let hold1 = i(eout1p) + i(eout1n)
let hold2 = i(eout2p) + i(eout2n)
meas dc ota1_one_ctrl_v when hold1=0 cross=1
meas dc ota1_one_pre_v find v(vcmfb1) at=ota1_one_ctrl_v
meas dc ota2_ctrl_v when hold2=0 cross=1
meas dc ota2_pre_v find v(vcmfb2) at=ota2_ctrl_v
let ota1_one_diff_mv = 1000*(ota1_one_ctrl_v - ota1_one_pre_v)
let ota2_diff_mv = 1000*(ota2_ctrl_v - ota2_pre_v)
let bias_ua = -1e6*i(vddb)[0]
print ota1_one_diff_mv ota2_diff_mv bias_ua
set one_diff = $&ota1_one_diff_mv
set two_diff = $&ota2_diff_mv

* Sweep with four OTA1 branches (audio)
echo "cmfb_preset: sweeping the control nodes with four OTA1 branches"
alter vaudio dc=1
dc vctrl 0.2 1 1m
let hold1 = i(eout1p) + i(eout1n)
meas dc ota1_four_ctrl_v when hold1=0 cross=1
meas dc ota1_four_pre_v find v(vcmfb1) at=ota1_four_ctrl_v
let ota1_four_diff_mv = 1000*(ota1_four_ctrl_v - ota1_four_pre_v)
print ota1_four_diff_mv

* Report the worst preset error of the three
let errors = vector(3)
let errors[0] = abs($one_diff)
let errors[1] = abs($two_diff)
let errors[2] = abs(ota1_four_diff_mv)
let preset_error_mv = vecmax(errors)
print preset_error_mv
rusage all
.endc
.end
