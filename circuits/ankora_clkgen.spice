* Ankora clock phase generator

* Delay stage: a long-channel inverter loaded by the next stage
* 0.3/0.15 um keeps the load a few femtofarads; the length sets the delay, about
* 1.3 / 1.7 / 2.0 / 2.4 ns per stage at l=2u (ff 0 C, tt, ss 0 C, ss 70 C), with
* 1.5 to 3 ns edges. The lengths below are set from those figures.
.subckt ankora_clkgen_slow y a vdd vss l=2u
xp y a vdd vdd sg13_lv_pmos w=0.3u l={l} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; twice the n width for equal edges
xn y a vss vss sg13_lv_nmos w=0.15u l={l} ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; kit minimum width
.ends ankora_clkgen_slow

* End of a chain: a 0.5 um stage takes the 2 ns edge down to 0.25 ns for the kit inverter
.subckt ankora_clkgen_sharp y a vdd vss
xp m a vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.25 ns edge into one kit input
xn m a vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half the p width
xi y m vdd vss sg13g2_inv_1
.ends ankora_clkgen_sharp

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

* Phase 1 starts once phi2 has fallen, after the non-overlap chain
* Every phase gate also takes CLK or its complement, so a phase drops at once on the
* opposite clock edge and its chain recovers in the other half period without a reset.
xa1 a_b clk phi2_b en vdd vss sg13g2_nand3_1
xa2 a1 a_b vdd vss ankora_clkgen_slow l=2.4u ; two stages and the sharpening pair: 3.4 ns at ff 0 C
xa3 a2 a1 vdd vss ankora_clkgen_slow l=2.4u
xa4 ad_b a2 vdd vss ankora_clkgen_sharp

* phi1e falls with CLK, phi1 two gates later
xe1 phi1e clk_n ad_b vdd vss sg13g2_nor2_2
xe2 phi1e_b phi1e vdd vss sg13g2_inv_1
xp1 phi1_b phi1e vdd vss sg13g2_inv_8
xp2 phi1 phi1_b vdd vss sg13g2_inv_8

* Phase 2 starts once phi1 has fallen, after the same non-overlap chain
xb1 b_b clk_n phi1_b en vdd vss sg13g2_nand3_1
xb2 b1 b_b vdd vss ankora_clkgen_slow l=2.4u ; as the phase 1 chain
xb3 b2 b1 vdd vss ankora_clkgen_slow l=2.4u
xb4 bd_b b2 vdd vss ankora_clkgen_sharp
xq1 phi2 clk bd_b vdd vss sg13g2_nor2_2
xq2 phi2_b phi2 vdd vss sg13g2_inv_8

* Strobe once the adder has redistributed its charge after phi2 rises
xs2 s1 phi2_b vdd vss ankora_clkgen_slow l=2.2u ; two stages: 4 ns at tt, 3 ns at ff 0 C
xs3 s2 s1 vdd vss ankora_clkgen_slow l=2.2u
xs4 sd_b s2 vdd vss ankora_clkgen_sharp
xs1 strobe clk sd_b vdd vss sg13g2_nor2_2

* Capture once the comparators have decided
* The first stage sees the strobe's sharp edge and gives only about half a stage delay.
xc2 c1 strobe vdd vss ankora_clkgen_slow l=2.2u ; two stages: 3.5 ns at ss 0 C, past the 3 ns decision
xc3 c2 c1 vdd vss ankora_clkgen_slow l=2.2u
xc4 c3 c2 vdd vss ankora_clkgen_sharp
xc5 cd_b c3 vdd vss sg13g2_inv_1
xc1 capture clk cd_b vdd vss sg13g2_nor2_2

* phi2d leaves the select logic at least 10 ns after capture
xr4 r1 capture vdd vss ankora_clkgen_slow l=2u ; nine stages: 11 ns at ff 0 C, 21 ns at ss 70 C
xr5 r2 r1 vdd vss ankora_clkgen_slow l=2u
xr6 r3 r2 vdd vss ankora_clkgen_slow l=2u
xr7 r4 r3 vdd vss ankora_clkgen_slow l=2u
xr8 r5 r4 vdd vss ankora_clkgen_slow l=2u
xr9 r6 r5 vdd vss ankora_clkgen_slow l=2u
xr10 r7 r6 vdd vss ankora_clkgen_slow l=2u
xr11 r8 r7 vdd vss ankora_clkgen_slow l=2u
xr12 r9 r8 vdd vss ankora_clkgen_slow l=2u
xr13 rd_b r9 vdd vss ankora_clkgen_sharp
xr2 phi2d clk rd_b vdd vss sg13g2_nor2_2
xr3 phi2d_b phi2d vdd vss sg13g2_inv_1

* Wire loads
* Routes from this block's edge to the blocks each output feeds. The macro is planned with
* the DAC row along the top, the bias generator, OTA1, int1, int2 with OTA2 and the adder in
* a row below it, the flash and the logic along the bottom, and this block at the right end
* of the DAC row. The buses inside each block are that block's own loads. phi1e_b and
* phi2d_b feed no block, so they carry no route.
xwphi1 phi1 vss cparasitic c=42f ; to the DAC's end, OTA1, int2, OTA2 and the adder, about 335 um
xwphi1b phi1_b vss cparasitic c=38f ; to OTA1, OTA2 and the adder, about 305 um
xwphi1e phi1e vss cparasitic c=27f ; to the DAC's top-plate switches and int2, about 215 um
xwphi2 phi2 vss cparasitic c=42f ; to int1, OTA1, int2, OTA2 and the adder, about 335 um
xwphi2b phi2_b vss cparasitic c=38f ; to OTA1, OTA2 and the adder, about 305 um
xwphi2d phi2d vss cparasitic c=3f ; to the DAC's end, about 25 um
xwstrobe strobe vss cparasitic c=21f ; to the flash's strobe buffer, about 170 um
xwcapture capture vss cparasitic c=16f ; to the logic and across its 15 capture flip-flops, about 130 um
xwclk clk_buf vss cparasitic c=16f ; to the logic and across its 14 clocked flip-flops, about 130 um

.ends ankora_clkgen
