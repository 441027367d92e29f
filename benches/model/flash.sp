Ankora model, adder and flash decisions on one held input per cycle

* The bench adds the PWL sources up_s, un_s, a1p_s, a1n_s, a2p_s and a2n_s, each holding one
* level from a quarter period before a cycle's end of phi1 to the next, and sets cycles.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/ankora_options.spice
.param tper=953.674n tedge=0.3n tgap=4n tstrobe=12n
.param vcmv=0.6 cycles=16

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

* Input through 1 kOhm per side, integrator outputs through a low impedance
Rup up_s inp 1k
Run un_s inn 1k
Ra1p a1p_s v1p 100
Ra1n a1n_s v1n 100
Ra2p a2p_s v2p 100
Ra2n a2n_s v2n 100

Xadder inp inn v1p v1n v2p v2n outp outn clk phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
Xflash outp outn refp refn vcm clk phi1 phi1_b strobe c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 pd vdd vss ankora_flash

* Capture flip-flop inputs on every output
.include benches/flash_loads.spice

.tran 1n {cycles*tper} 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(phi1) v(strobe)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14)
+ v(xflash.sp0) v(xflash.sp1) v(xflash.sp2) v(xflash.sp3) v(xflash.sp4) v(xflash.sp5) v(xflash.sp6) v(xflash.sp7) v(xflash.sp8) v(xflash.sp9) v(xflash.sp10) v(xflash.sp11) v(xflash.sp12) v(xflash.sp13) v(xflash.sp14)
run

* Write the input, the adder output, the phases and both outputs of every comparator
let u = v(inp) - v(inn)
let y = v(outp) - v(outn)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let comp$k = v(c$k)
  let sp$k = v(xflash.sp$k)
end
wrdata flash.dat u y v(phi1) v(strobe) v(vdd)
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14
.endc
.end
