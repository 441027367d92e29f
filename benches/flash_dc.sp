Ankora flash trip points from a slow input ramp through the adder

.include circuits/ankora_adder.spice
.include circuits/ankora_flash.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param tper=953.674n tedge=0.3n tgap=4n tstrobe=12n
.param vcmv=0.6 lsb=0.08

* Ramp of 16 LSB each way, 8 strobes per LSB (258 strobes in all)
* The ramp runs 1 LSB past the outer thresholds, so that a trip up to 0.8 LSB off
* is still found and measured. The held inputs fall 1/16 LSB either side of every
* nominal threshold, so a trip reads in steps of 1/8 LSB, and one more than 3/16 LSB
* off reads more than 0.25 LSB once the half step is added.
.param nper=8 ustart={-8*lsb} uend={8*lsb}
.param tstart={2*tper} tramp={16*nper*tper}

* Supplies and references through the pin impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_s 0 {vcmv}
Rcm vcm_s vcm 100
Vrp refp_s 0 0.9
Rrp refp_s refp 100
Vrn refn_s 0 0.3
Rrn refn_s refn 100
Vpd pd_s 0 0
Rpd pd_s pd 1k

* Clock and phases with real edges, CLK falling 1 ns ahead of phi1, phi1 high from the start
Vphi1 phi1_s 0 PULSE({vdd} 0 {tper/2-tedge} {tedge} {tedge} {tper/2+tgap-tedge} {tper})
Vphi1b phi1b_s 0 PULSE(0 {vdd} {tper/2-tedge} {tedge} {tedge} {tper/2+tgap-tedge} {tper})
Vphi2 phi2_s 0 PULSE(0 {vdd} {tper/2+tgap} {tedge} {tedge} {tper/2-tgap-2*tedge} {tper})
Vphi2b phi2b_s 0 PULSE({vdd} 0 {tper/2+tgap} {tedge} {tedge} {tper/2-tgap-2*tedge} {tper})
Vstb strobe_s 0 PULSE(0 {vdd} {tper/2+tgap+tstrobe} {tedge} {tedge} {tper/2-tgap-tstrobe-2*tedge} {tper})
Rphi1 phi1_s phi1 100
Rphi1b phi1b_s phi1_b 100
Rphi2 phi2_s phi2 100
Rphi2b phi2b_s phi2_b 100
Rstb strobe_s strobe 100
Vclk clk_s 0 PULSE({vdd} 0 {tper/2-tedge-1n} {tedge} {tedge} {tper/2+1n-tedge} {tper})
Rclk clk_s clk 100

* Input ramp up then down, through 1 kOhm per side
Vup up_s 0 PWL(0 {vcmv+ustart/2} {tstart} {vcmv+ustart/2} {tstart+tramp} {vcmv+uend/2} {tstart+2*tramp} {vcmv+ustart/2})
Vun un_s 0 PWL(0 {vcmv-ustart/2} {tstart} {vcmv-ustart/2} {tstart+tramp} {vcmv-uend/2} {tstart+2*tramp} {vcmv-ustart/2})
Rup up_s inp 1k
Run un_s inn 1k

* Integrator outputs held at VCM
Rv1p vcm_s v1p 100
Rv1n vcm_s v1n 100
Rv2p vcm_s v2p 100
Rv2n vcm_s v2n 100

Xadder inp inn v1p v1n v2p v2n outp outn clk phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
Xflash outp outn refp refn vcm clk phi1 phi1_b strobe c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 pd vdd vss ankora_flash

* Capture flip-flop inputs on every output
.include flash_loads.spice

.include ankora_options.spice
.tran 1n {tstart+2*tramp} 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp) v(inn) v(phi1) v(strobe)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14)
+ v(xflash.sp0) v(xflash.sp1) v(xflash.sp2) v(xflash.sp3) v(xflash.sp4) v(xflash.sp5) v(xflash.sp6) v(xflash.sp7) v(xflash.sp8) v(xflash.sp9) v(xflash.sp10) v(xflash.sp11) v(xflash.sp12) v(xflash.sp13) v(xflash.sp14)
echo "flash_dc: ramp up and down over 16 LSB"
run

* Write the input, the phases and both outputs of every comparator for the post
let u = v(inp) - v(inn)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let comp$k = v(c$k)
  let sp$k = v(xflash.sp$k)
end
wrdata flash_dc.dat u v(phi1) v(strobe) v(vdd)
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14
.endc

.end
