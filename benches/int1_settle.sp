Ankora first integrator settling, 2 LSB steps with feedthrough, audio mode

.include ../circuits/ankora_bias.spice
.include ../circuits/ankora_clkgen.spice
.include ../circuits/ankora_dac.spice
.include ../circuits/ankora_int1.spice
.include ../circuits/ankora_ota1.spice
.include ../circuits/ankora_int2.spice
.include ../circuits/ankora_ota2.spice
.include ../circuits/ankora_adder.spice
.include sg13g2_stdcell.spice

.param vdd=1.2 fs=1.048576e6 period={1/fs}
.param t_a={24*period} t_b={t_a + 12u} t_long=10u
.param t_release=20u

* Supplies, references and a +40 mV differential input
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 0.9
rrefp refp_source refp 100
vrefn refn_source 0 0.3
rrefn refn_source refn 100
vcm vcm_source 0 0.6
rvcm vcm_source vcm 100
vinp inp_source 0 0.62
rinp inp_source inp 1k
vinn inn_source 0 0.58
rinn inn_source inn 1k

* Clock: 24 normal cycles, then two cycles whose low phase lasts 10 us
vclk clk_pulses 0 pulse(0 {vdd} 0 1n 1n {0.5*period - 1n} {period} 24)
vclk2 clk_source clk_pulses pwl(0 0 {t_a} 0 {t_a + 1n} {vdd} {t_a + 0.5*period} {vdd} {t_a + 0.5*period + 1n} 0
+ {t_b} 0 {t_b + 1n} {vdd} {t_b + 0.5*period} {vdd} {t_b + 0.5*period + 1n} 0)
rclk clk_source clk 50
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vrst rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
vpd pd 0 0
vbr br 0 {vdd}

* Code 10 in the first long cycle (step -2 LSB), code 6 in the second (+2 LSB)
vsel_b sel_b 0 pwl(0 1 {t_b + 0.25*period} 1 {t_b + 0.25*period + 1n} 0)
bup_a up_a 0 v=v(phi2d)
bdown_a down_a 0 v=0
bup_b up_b 0 v=v(phi2d)*v(sel_b)
bdown_b down_b 0 v=v(phi2d)*(1 - v(sel_b))
bup_c up_c 0 v=0
bdown_c down_c 0 v=v(phi2d)
bupn_a upn_a 0 v={vdd} - v(up_a)
bdownn_a downn_a 0 v={vdd} - v(down_a)
bupn_b upn_b 0 v={vdd} - v(up_b)
bdownn_b downn_b 0 v={vdd} - v(down_b)
bupn_c upn_c 0 v={vdd} - v(up_c)
bdownn_c downn_c 0 v={vdd} - v(down_c)

* First integrator with its real loads
xbias en vcm ib1 ib2 vcmfb1 vcmfb2 vcmi ready vdd vss ankora_bias
xclkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe vdd vss ankora_clkgen
xdac inp inn refp refn vcmi topp topn
+ up_a up_a up_a up_a up_a up_a up_b up_b up_b up_b up_c up_c up_c up_c up_c
+ upn_a upn_a upn_a upn_a upn_a upn_a upn_b upn_b upn_b upn_b upn_c upn_c upn_c upn_c upn_c
+ down_a down_a down_a down_a down_a down_a down_b down_b down_b down_b down_c down_c down_c down_c down_c
+ downn_a downn_a downn_a downn_a downn_a downn_a downn_b downn_b downn_b downn_b downn_c downn_c downn_c downn_c downn_c
+ phi1 phi1e vdd vss ankora_dac
xint1 topp topn sum1p sum1n v1p v1n vcmi vcm phi2 rst vdd vss ankora_int1
xota1 sum1p sum1n v1n v1p br br br phi1 phi1_b phi2 phi2_b rst vcm vcmfb1 ib1 pd vdd vss ankora_ota1
xint2 v1p v1n sum2p sum2n v2p v2n vcmi vcm phi1 phi1e phi2 rst vdd vss ankora_int2
xota2 sum2p sum2n v2n v2p phi1 phi1_b phi2 phi2_b rst vcm vcmfb2 ib2 pd vdd vss ankora_ota2
xadder inp inn v1p v1n v2p v2n yp yn phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
* The flash is two stages away, so only its input capacitance is kept
xcyp yp vss cparasitic c=60f
xcyn yn vss cparasitic c=60f

.tran 2n {t_b + 0.5*period + t_long + 0.5u} 0 50n uic

.control
set num_threads=1
save v(v1p) v(v1n)
run
let v1 = v(v1p) - v(v1n)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v1
.endc
.end
