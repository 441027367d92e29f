* Ankora clock phase generator

* RC ramp receiver, emptied at once while reset is high
* A plain inverter receives the ramp. A Schmitt stage here snapped inside the long time
* steps that the smooth ramp allows, and the whole-macro runs then aborted.
.subckt ankora_clkgen_ramp reset n y_b vdd vss
xmr n reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; empties up to 216 fF within the clock edge
xa y_b n vdd vss sg13g2_inv_1
.ends ankora_clkgen_ramp

.subckt ankora_clkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture vdd vss

* Supply decoupling
* The largest edge (CLK rising: phi2 and the strobe chain fall, phi1 rises into every block's
* switches) draws about 1 pC from vdd with a 2.3 mA peak. The 1 ohm supply holds that to about
* 2 mV over the nanosecond of the edge, and 20 pF takes the first 0.1 ns (0.2 pC) with about
* 10 mV. Holding the whole 1 pC to a few millivolts would need about 300 pF.
xdec vdd vss cap_cmim w=115u l=115u ; 20 pF, 1.3e4 um2

* Clock buffer for the control logic
xin1 clk_n clk vdd vss sg13g2_inv_2
xin2 clk_buf clk_n vdd vss sg13g2_inv_4

* Phase 1 ramp starts once phi2 has fallen
xa1 a_b clk phi2_b en vdd vss sg13g2_nand3_1
xa2 ramp1 a_b vdd vss sg13g2_inv_1
xra ramp1 na vss rppd w=0.5u l=72u b=0 ; 37 kohm, with 122 fF sets the non-overlap
xca na vss cap_cmim w=9u l=9u
xta a_b na ad_b vdd vss ankora_clkgen_ramp

* phi1e falls with CLK, phi1 two gates later
xe1 phi1e clk_n ad_b vdd vss sg13g2_nor2_2
xe2 phi1e_b phi1e vdd vss sg13g2_inv_1
xp1 phi1_b phi1e vdd vss sg13g2_inv_8
xp2 phi1 phi1_b vdd vss sg13g2_inv_8

* Phase 2 ramp starts once phi1 has fallen
xb1 b_b clk_n phi1_b en vdd vss sg13g2_nand3_1
xb2 ramp2 b_b vdd vss sg13g2_inv_1
xrb ramp2 nb vss rppd w=0.5u l=72u b=0 ; same as the phase 1 ramp
xcb nb vss cap_cmim w=9u l=9u
xtb b_b nb bd_b vdd vss ankora_clkgen_ramp
xq1 phi2 clk bd_b vdd vss sg13g2_nor2_2
xq2 phi2_b phi2 vdd vss sg13g2_inv_8

* Strobe after the adder has redistributed
xrs phi2 ns vss rppd w=0.5u l=133u b=0 ; 68 kohm, with 96 fF about 6 ns after phi2 at tt
xcs ns vss cap_cmim w=8u l=8u
xts b_b ns sd_b vdd vss ankora_clkgen_ramp
xs1 strobe clk sd_b vdd vss sg13g2_nor2_2

* Capture once the comparators have decided
xrc strobe nc vss rppd w=0.5u l=60u b=0 ; 31 kohm, with 96 fF about 4 ns after strobe at ss
xcc nc vss cap_cmim w=8u l=8u
xtc b_b nc cd_b vdd vss ankora_clkgen_ramp
xc1 capture clk cd_b vdd vss sg13g2_nor2_2

* phi2d leaves the select logic at least 10 ns
xrr capture nr vss rppd w=0.5u l=151u b=0 ; 78 kohm, with 216 fF about 14 ns after capture at tt
xcr nr vss cap_cmim w=12u l=12u
xtr b_b nr rd_b vdd vss ankora_clkgen_ramp
xr2 phi2d clk rd_b vdd vss sg13g2_nor2_2
xr3 phi2d_b phi2d vdd vss sg13g2_inv_1

.ends ankora_clkgen
