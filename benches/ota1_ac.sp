OTA1 loop gain in the integration phase
.param vdd=1.2 audio=1 hold=0 vcmi=0.3 vcm=0.6 vrefp=0.9 vrefn=0.3 ibias=0.5u ibranch=0.95u
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include circuits/ankora_ota1.spice

* supplies, references and bias sink
VDD vdd 0 {vdd}
VCM vcm_source 0 {vcm}
RVCM vcm_source vcm 100
VREFP refp_source 0 {vrefp}
RREFP refp_source refp 100
VREFN refn_source 0 {vrefn}
RREFN refn_source refn 100
VIBIAS ibias ibias_sink 0
IBIAS ibias_sink 0 {ibias}

* phases (integration by default, hold=1 for the hold phase) and branch setting
VPHI1 phi1 0 {hold*vdd}
VPHI1B phi1_b 0 {(1-hold)*vdd}
VPHI2 phi2 0 {(1-hold)*vdd}
VPHI2B phi2_b 0 {hold*vdd}
VPD pd 0 0
VBR0 br0 0 {audio*vdd}
VBR1 br1 0 {audio*vdd}
VBR2 br2 0 {audio*vdd}

* The control node has no DC path while the phases stand still. Reset is held
* high so that vcmfb_pre reaches it, driven through a large inductor with the
* switched-capacitor loop's steady state: the output common mode sits at vcm
* plus the offset of the control voltage from the replica.
VRST rst 0 {vdd}
VREP rep_supply 0 {vdd}
XMREP rep rep rep_supply rep_supply sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of one pull-up
IREP rep 0 {ibranch}
BSERVO servo 0 V = v(rep) + 0.5*(v(outp)+v(outn)) - v(vcm)
LSERVO servo vcmfb_pre 1e15
ICTRL 0 vcmfb_pre dc 0 ac 0

* amplifier
XOTA sump sumn outp outn br0 br1 br2 phi1 phi1_b phi2 phi2_b rst vcm vcmfb_pre ibias pd vdd 0 ankora_ota1

* loop break at the outputs, voltage and current injection
VXP fbp outp dc 0 ac 0
VXN fbn outn dc 0 ac 0
IXP 0 fbp dc 0 ac 0
IXN 0 fbn dc 0 ac 0

* feedback capacitors and the wiring outside OTA1
* OTA1 carries its own routes. These stand for int1's summing-node and v1 wires and, in the
* integration phase, the DAC's top-plate bus, each as large as in those blocks.
XCIP sump fbn cap_cmim w=36.5u l=36.5u
XCIN sumn fbp cap_cmim w=36.5u l=36.5u
XCWSP sump 0 cparasitic c=20f
XCWSN sumn 0 cparasitic c=20f
XCWOP fbp 0 cparasitic c=30f
XCWON fbn 0 cparasitic c=30f
XCWTP sump 0 cparasitic c={40f*(1-hold)}
XCWTN sumn 0 cparasitic c={40f*(1-hold)}

* DAC capacitors in the integration phase, next-stage inputs in the hold phase
* (second integrator 0.25 pF, adder 0.4 pF); an absent capacitor shrinks to 0.1 um
XDACP sump refp dac_half side={9.3u*(1-hold)+0.1u}
XDACN sumn refn dac_half side={9.3u*(1-hold)+0.1u}
XC2SP fbp 0 cap_cmim w={12.8u*hold+0.1u} l={12.8u*hold+0.1u}
XC2SN fbn 0 cap_cmim w={12.8u*hold+0.1u} l={12.8u*hold+0.1u}
XADDP fbp 0 cap_cmim w={16.2u*hold+0.1u} l={16.2u*hold+0.1u}
XADDN fbn 0 cap_cmim w={16.2u*hold+0.1u} l={16.2u*hold+0.1u}

* summing nodes held at VCMI for DC only
BSUMP sumbp 0 V = {vcmi} + 0.5*(v(outn)-v(outp))
BSUMN sumbn 0 V = {vcmi} + 0.5*(v(outp)-v(outn))
LSUMP sumbp sump 1e15
LSUMN sumbn sumn 1e15

.subckt dac_half top bottom side=9.4u
XC1 top bottom cap_cmim w={side} l={side}
XC2 top bottom cap_cmim w={side} l={side}
XC3 top bottom cap_cmim w={side} l={side}
XC4 top bottom cap_cmim w={side} l={side}
XC5 top bottom cap_cmim w={side} l={side}
XC6 top bottom cap_cmim w={side} l={side}
XC7 top bottom cap_cmim w={side} l={side}
XC8 top bottom cap_cmim w={side} l={side}
XC9 top bottom cap_cmim w={side} l={side}
XC10 top bottom cap_cmim w={side} l={side}
XC11 top bottom cap_cmim w={side} l={side}
XC12 top bottom cap_cmim w={side} l={side}
XC13 top bottom cap_cmim w={side} l={side}
XC14 top bottom cap_cmim w={side} l={side}
XC15 top bottom cap_cmim w={side} l={side}
.ends dac_half

.control
set num_threads=1
op
let cm_offset_mv = 1000*(0.5*(v(outp)+v(outn))-v(vcm))
let ota_ua = -1e6*i(vdd)-1e6*i(vibias)

* run 1: differential voltage injection
alter vxp acmag=0.5
alter vxn acmag=0.5
alter vxn acphase=180
ac dec 40 10 1g
alter vxp acmag=0
alter vxn acmag=0

* run 2: differential current injection
alter ixp acmag=0.5
alter ixn acmag=0.5
alter ixn acphase=180
ac dec 40 10 1g

* run 3: common-mode current into the outputs
alter ixn acphase=0
ac dec 40 10 1g
alter ixp acmag=0
alter ixn acmag=0

* run 4: current into the control node
alter ictrl acmag=1
ac dec 40 10 1g

* differential loop gain by Tian's method
let tv = -(ac1.v(outp)-ac1.v(outn))/(ac1.v(fbp)-ac1.v(fbn))
let ia = ac2.i(vxp)-ac2.i(vxn)
let ti = ia/(1-ia)
let loop = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)

* gain of the loaded amplifier, valid well below the crossover
let gain_mag = mag((ac1.v(outp)-ac1.v(outn))/(ac1.v(sump)-ac1.v(sumn)))

* The common-mode loop closes inside the block, so it is measured as the return
* ratio of the pull-up transconductance: from the impedances seen at the output
* common mode (o) and the control node (c), the non-reciprocal part of the
* admittance matrix is that transconductance and the rest is the dead network.
let zoo = 0.5*(ac3.v(outp)+ac3.v(outn))
let zco = ac3.v(xota.ctrl)
let zoc = 0.5*(ac4.v(outp)+ac4.v(outn))
let zcc = ac4.v(xota.ctrl)
let det = zoo*zcc-zoc*zco
let yoo = zcc/det
let ycc = zoo/det
let yoc = -zoc/det
let yco = -zco/det
let cm_loop = (yoc-yco)*(-yco/(yoo*ycc-yco*yco))
let cm_mag = mag(cm_loop)
let cm_deg = 180/pi*cph(cm_loop)

meas ac ugf when loop_mag=1 fall=1
meas ac loop_deg_ugf find loop_deg at=ugf
meas ac cm_ugf when cm_mag=1 fall=1
meas ac cm_deg_ugf find cm_deg at=cm_ugf

* Estimates for a well-damped loop: feedback factor at 1 kHz, GBW as crossover
* over feedback factor, closed-loop time constant from the crossover.
let at_1k = 80
if abs(real(frequency[at_1k])/1e3-1) > 0.01
  echo "error: sweep points moved"
  quit 1
end
let feedback = loop_mag[at_1k]/gain_mag[at_1k]
let pm_deg = 180+loop_deg_ugf
let cm_pm_deg = 180+cm_deg_ugf
let ugf_mhz = ugf/1e6
let gbw_mhz = ugf_mhz/feedback
let tau_ns = 1e3/(2*pi*ugf_mhz)
let cm_ugf_mhz = cm_ugf/1e6
let dc_gain_db = 20*log10(gain_mag[0])
let cm_offset_mv = op1.cm_offset_mv
let ota_ua = op1.ota_ua
print pm_deg cm_pm_deg ugf_mhz dc_gain_db gbw_mhz tau_ns feedback cm_ugf_mhz cm_offset_mv ota_ua
.endc
.end
