* Ankora macro in its bench

* Supplies and references through the source impedances
vdd vdd_source 0 pwl(0 {vdd_start} {ramp} {vdd})
rdd vdd_source vdd 1
vss vss 0 0
vrefp refp_source 0 0.9
rrefp refp_source refp 100
vrefn refn_source 0 0.3
rrefn refn_source refn 100
vcm vcm_source 0 0.6
rvcm vcm_source vcm 100

* Input tone through 1 kOhm per side, tone_phase in degrees
vinp inp_source 0 sin(0.6 {amplitude} {fin} 0 0 {tone_phase})
rinp inp_source inp 1k
vinn inn_source 0 sin(0.6 {-amplitude} {fin} 0 0 {tone_phase})
rinn inn_source inn 1k

* Clock with 1 ns edges through 50 Ohm, enable and mode through 1 kOhm
vclk clk_source 0 pulse(0 {vdd} {clock_start} 1n 1n {0.5/fs - 1n} {1/fs})
rclk clk_source clk 50
ven en_source 0 pwl(0 {en_start} {t_en} {en_start} {t_en + en_ramp} {vdd})
ren en_source en 1k
vmode mode_source 0 {audio*vdd}
rmode mode_source mode 1k

xdut inp inn refp refn vcm clk en mode dout0 dout1 dout2 dout3 vdd vss ankora

* Step guards at the strobe and the ready detector (ankora_options.spice); they read nodes and load none
xguard xdut.xclkgen.s2 clk vdd ankora_strobe_guard vsup={vdd}
xrguard xdut.xbias.ready_b vdd ankora_ready_guard

* Output loads
cd0 dout0 0 10f
cd1 dout1 0 10f
cd2 dout2 0 10f
cd3 dout3 0 10f
