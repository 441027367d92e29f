* Ankora feedback DAC

.subckt ankora_dac_unit inp inn refp refn topp topn up up_b down down_b phi1 phi1_b vdd vss

* Unit capacitors, top plate to the summing side
xcp topp botp cap_cmim w=9.4u l=9.4u ; 133 fF, 15 of them make Cs = 2 pF
xcn topn botn cap_cmim w=9.4u l=9.4u

* Sample the input on the bottom plates
xsip botp phi1 inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; with the PMOS about 3 kohm over the input range
xsipp botp phi1_b inp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin botn phi1 inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsinp botn phi1_b inn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reference switches, PMOS to REFP and NMOS to REFN
xrpp botp up_b refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.6 V of overdrive at REFP, RC well under 1 ns
xrpn botp down refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.9 V of overdrive at REFN
xrnp botn down_b refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn botn up refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ankora_dac_unit

.subckt ankora_dac inp inn refp refn vcmi topp topn up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up_b0 up_b1 up_b2 up_b3 up_b4 up_b5 up_b6 up_b7 up_b8 up_b9 up_b10 up_b11 up_b12 up_b13 up_b14 down0 down1 down2 down3 down4 down5 down6 down7 down8 down9 down10 down11 down12 down13 down14 down_b0 down_b1 down_b2 down_b3 down_b4 down_b5 down_b6 down_b7 down_b8 down_b9 down_b10 down_b11 down_b12 down_b13 down_b14 phi1 phi1e vdd vss

* Local phase complement
xiphi phi1_b phi1 vdd vss sg13g2_inv_4

* Fifteen unit elements
xu0 inp inn refp refn topp topn up0 up_b0 down0 down_b0 phi1 phi1_b vdd vss ankora_dac_unit
xu1 inp inn refp refn topp topn up1 up_b1 down1 down_b1 phi1 phi1_b vdd vss ankora_dac_unit
xu2 inp inn refp refn topp topn up2 up_b2 down2 down_b2 phi1 phi1_b vdd vss ankora_dac_unit
xu3 inp inn refp refn topp topn up3 up_b3 down3 down_b3 phi1 phi1_b vdd vss ankora_dac_unit
xu4 inp inn refp refn topp topn up4 up_b4 down4 down_b4 phi1 phi1_b vdd vss ankora_dac_unit
xu5 inp inn refp refn topp topn up5 up_b5 down5 down_b5 phi1 phi1_b vdd vss ankora_dac_unit
xu6 inp inn refp refn topp topn up6 up_b6 down6 down_b6 phi1 phi1_b vdd vss ankora_dac_unit
xu7 inp inn refp refn topp topn up7 up_b7 down7 down_b7 phi1 phi1_b vdd vss ankora_dac_unit
xu8 inp inn refp refn topp topn up8 up_b8 down8 down_b8 phi1 phi1_b vdd vss ankora_dac_unit
xu9 inp inn refp refn topp topn up9 up_b9 down9 down_b9 phi1 phi1_b vdd vss ankora_dac_unit
xu10 inp inn refp refn topp topn up10 up_b10 down10 down_b10 phi1 phi1_b vdd vss ankora_dac_unit
xu11 inp inn refp refn topp topn up11 up_b11 down11 down_b11 phi1 phi1_b vdd vss ankora_dac_unit
xu12 inp inn refp refn topp topn up12 up_b12 down12 down_b12 phi1 phi1_b vdd vss ankora_dac_unit
xu13 inp inn refp refn topp topn up13 up_b13 down13 down_b13 phi1 phi1_b vdd vss ankora_dac_unit
xu14 inp inn refp refn topp topn up14 up_b14 down14 down_b14 phi1 phi1_b vdd vss ankora_dac_unit

* Top plates to VCMI, opened first by phi1e
xtp topp phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.8 V of overdrive at 0.3 V, 2 pF in under 1 ns
xtn topn phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reference decoupling
xdrp refp vss cap_cmim w=82u l=82u ; 10 pF, holds the 2 pF step to about 30 mV
xdrn refn vss cap_cmim w=82u l=82u

* Wire loads
xwtp topp vss cparasitic c=40f ; top-plate bus across 15 units
xwtn topn vss cparasitic c=40f

.ends ankora_dac
