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
.include ankora_options.spice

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

* Control lines from the logic's output buffers
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k
vrst rst_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
rrst rst_source rst 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vbr br_source 0 {vdd}
rbr br_source br 1k

* Code 10 up to the second long cycle (step -2 LSB), then code 6 (+2 LSB)
* Units 6 to 9 are deselected while CLK is high, with phi2d low.
vsel_a sel_a 0 {vdd}
vsel_b sel_b 0 pwl(0 {vdd} {t_b + 0.25*period} {vdd} {t_b + 0.25*period + 1n} 0)
vsel_c sel_c 0 0
rsel0 sel_a sel0 1k
rsel1 sel_a sel1 1k
rsel2 sel_a sel2 1k
rsel3 sel_a sel3 1k
rsel4 sel_a sel4 1k
rsel5 sel_a sel5 1k
rsel6 sel_b sel6 1k
rsel7 sel_b sel7 1k
rsel8 sel_b sel8 1k
rsel9 sel_b sel9 1k
rsel10 sel_c sel10 1k
rsel11 sel_c sel11 1k
rsel12 sel_c sel12 1k
rsel13 sel_c sel13 1k
rsel14 sel_c sel14 1k

* First integrator with its real loads
xbias en vcm ib1 ib2 vcmfb1 vcmfb2 vcmi ready vdd vss ankora_bias
xclkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture vdd vss ankora_clkgen
xdac inp inn refp refn vcmi topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 phi1 phi1e phi2d vdd vss ankora_dac
xint1 topp topn sum1p sum1n v1p v1n vcmi vcm phi2 rst vdd vss ankora_int1
xota1 sum1p sum1n v1n v1p br br br phi1 phi1_b phi2 phi2_b rst vcm vcmfb1 ib1 pd vdd vss ankora_ota1
xint2 v1p v1n sum2p sum2n v2p v2n vcmi vcm phi1 phi1e phi2 rst vdd vss ankora_int2
xota2 sum2p sum2n v2n v2p phi1 phi1_b phi2 phi2_b rst vcm vcmfb2 ib2 pd vdd vss ankora_ota2
xadder inp inn v1p v1n v2p v2n yp yn clk_buf phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder

* The flash and the logic are two stages away, so only their input capacitance is kept
* The clock generator carries the strobe, capture and clk_buf routes.
xcyp yp vss cparasitic c=60f
xcyn yn vss cparasitic c=60f
xcstrobe strobe vss cparasitic c=3f ; flash strobe buffer input
xccapture capture vss cparasitic c=42f ; 15 flip-flop clock pins of 2.8 fF
xcclk clk_buf vss cparasitic c=39f ; 14 flip-flop clock pins of 2.8 fF

.tran 2n {t_b + 0.5*period + t_long + 0.5u} 0 50n uic

.control
set num_threads=1
save v(v1p) v(v1n)
run
rusage all
let v1 = v(v1p) - v(v1n)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v1
.endc
.end
