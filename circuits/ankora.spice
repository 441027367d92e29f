* Ankora modulator top level

.subckt ankora inp inn refp refn vcm clk en mode dout0 dout1 dout2 dout3 vdd vss
xbias en vcm ib1 ib2 vcmfb1 vcmfb2 vcmi ready vdd vss ankora_bias
xclkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture vdd vss ankora_clkgen
xctrl clk_buf en mode ready capture comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 dout0 dout1 dout2 dout3 br0 br1 br2 rst pd vdd vss ankora_ctrl
xdac inp inn refp refn vcmi topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 phi1 phi1e phi2d vdd vss ankora_dac
xint1 topp topn sum1p sum1n v1p v1n vcmi vcm phi2 rst vdd vss ankora_int1
xota1 sum1p sum1n v1n v1p br0 br1 br2 phi1 phi1_b phi2 phi2_b rst vcm vcmfb1 ib1 pd vdd vss ankora_ota1
xint2 v1p v1n sum2p sum2n v2p v2n vcmi vcm phi1 phi1e phi2 rst vdd vss ankora_int2
xota2 sum2p sum2n v2n v2p phi1 phi1_b phi2 phi2_b rst vcm vcmfb2 ib2 pd vdd vss ankora_ota2
xadder inp inn v1p v1n v2p v2n yp yn clk_buf phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
xflash yp yn refp refn vcm clk_buf phi1 phi1_b strobe comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 pd vdd vss ankora_flash
.ends ankora
