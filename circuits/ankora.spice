* Ankora modulator top level

.subckt ankora inp inn refp refn vcm clk en mode dout0 dout1 dout2 dout3 vdd vss
xbias en vcm ib1 ib2 vcmfb1 vcmfb2 vcmi ready vdd vss ankora_bias
xclkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe vdd vss ankora_clkgen
xctrl clk_buf en mode ready phi2d comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up_b0 up_b1 up_b2 up_b3 up_b4 up_b5 up_b6 up_b7 up_b8 up_b9 up_b10 up_b11 up_b12 up_b13 up_b14 down0 down1 down2 down3 down4 down5 down6 down7 down8 down9 down10 down11 down12 down13 down14 down_b0 down_b1 down_b2 down_b3 down_b4 down_b5 down_b6 down_b7 down_b8 down_b9 down_b10 down_b11 down_b12 down_b13 down_b14 dout0 dout1 dout2 dout3 br0 br1 br2 rst pd vdd vss ankora_ctrl
xdac inp inn refp refn vcmi topp topn up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up_b0 up_b1 up_b2 up_b3 up_b4 up_b5 up_b6 up_b7 up_b8 up_b9 up_b10 up_b11 up_b12 up_b13 up_b14 down0 down1 down2 down3 down4 down5 down6 down7 down8 down9 down10 down11 down12 down13 down14 down_b0 down_b1 down_b2 down_b3 down_b4 down_b5 down_b6 down_b7 down_b8 down_b9 down_b10 down_b11 down_b12 down_b13 down_b14 phi1 phi1e vdd vss ankora_dac
xint1 topp topn sum1p sum1n v1p v1n vcmi vcm phi2 rst vdd vss ankora_int1
xota1 sum1p sum1n v1n v1p br0 br1 br2 phi1 phi1_b phi2 phi2_b rst vcm vcmfb1 ib1 pd vdd vss ankora_ota1
xint2 v1p v1n sum2p sum2n v2p v2n vcmi vcm phi1 phi1e phi2 rst vdd vss ankora_int2
xota2 sum2p sum2n v2n v2p phi1 phi1_b phi2 phi2_b rst vcm vcmfb2 ib2 pd vdd vss ankora_ota2
xadder inp inn v1p v1n v2p v2n yp yn phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
xflash yp yn refp refn strobe comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 pd vdd vss ankora_flash
.ends ankora
