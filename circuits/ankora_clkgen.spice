* Ankora clock phase generator

.subckt ankora_clkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture vdd vss

* Square up the clock
xin1 clk_n clk vdd vss sg13g2_inv_1
xin2 clk_buf clk_n vdd vss sg13g2_inv_4

* Non-overlapping pair with RC delays in the cross feedback
xnor1 a1 clk_n fb2 vdd vss sg13g2_nor2_1
xa1 a1_n a1 vdd vss sg13g2_inv_1
xa2 a2 a1_n vdd vss sg13g2_inv_1
xrd1 a2 d1 vss rppd w=0.5u l=55u b=0 ; 28 kohm, with 150 fF keeps 3 ns of non-overlap at ff
xcd1 d1 vss cap_cmim w=10u l=10u
xd1a d1_n d1 vdd vss sg13g2_inv_1
xd1b fb1 d1_n vdd vss sg13g2_inv_1

xnor2 b1 clk_buf fb1 vdd vss sg13g2_nor2_1
xb1 b1_n b1 vdd vss sg13g2_inv_1
xb2 b2 b1_n vdd vss sg13g2_inv_1
xrd2 b2 d2 vss rppd w=0.5u l=55u b=0 ; mirror of the phi1 side delay
xcd2 d2 vss cap_cmim w=10u l=10u
xd2a d2_n d2 vdd vss sg13g2_inv_1
xd2b fb2 d2_n vdd vss sg13g2_inv_1

* Early phi1 falls ahead of phi1 by the delay of d1
* It also waits for phi2_b, so the top plates never reach VCMI while phi2 is still on.
xe1 phi1e_b a2 en phi2_b vdd vss sg13g2_nand3_1
xe2 phi1e phi1e_b vdd vss sg13g2_inv_4
xp1a phi1_b fb1 en vdd vss sg13g2_nand2_2
xp1b phi1 phi1_b vdd vss sg13g2_inv_4

* phi2 starts once both delayed copies of phi1 are low
xp2a phi2_b fb2 en vdd vss sg13g2_nand2_2
xp2b phi2 phi2_b vdd vss sg13g2_inv_4

* Strobe and delayed phi2 from slow RC ramps on phi2
xrs phi2 ds vss rhigh w=0.5u l=14u b=0 ; 41 kohm, with 250 fF puts strobe 9 ns after phi2
xcs ds vss cap_cmim w=13u l=13u
xs1 strobe_b phi2 ds vdd vss sg13g2_nand2_1
xs2 strobe strobe_b vdd vss sg13g2_inv_2

* Capture edge for the control logic
xc1 capture_b strobe vdd vss sg13g2_inv_1
xc2 capture capture_b vdd vss sg13g2_inv_1

xrr phi2 dr vss rhigh w=0.5u l=27u b=0 ; 80 kohm, with 350 fF puts phi2d 25 ns after phi2
xcr dr vss cap_cmim w=15.3u l=15.3u
xr1 phi2d_b phi2 dr vdd vss sg13g2_nand2_2
xr2 phi2d phi2d_b vdd vss sg13g2_inv_4

.ends ankora_clkgen
