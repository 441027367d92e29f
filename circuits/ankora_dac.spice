* Ankora feedback DAC

.subckt ankora_dac_unit inp inn refp refn topp topn sel phi2d phi1 phi1_b vdd vss

* Unit capacitors, top plate to the summing side
xcp topp botp cap_cmim w=9.4u l=9.4u ; 133 fF, 15 of them make Cs = 2 pF
xcn topn botn cap_cmim w=9.4u l=9.4u

* Sample the input on the bottom plates
xsip botp phi1 inp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; with the PMOS about 3 kohm over the input range
xsipp botp phi1_b inp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin botn phi1 inn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsinp botn phi1_b inn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Switch drivers, gated by phi2d
* The NMOS gates follow the PMOS gates by one inverter, a few tens of picoseconds.
xisel sel_b sel vdd vss sg13g2_inv_1 ; settles while phi2d is low, so speed is free
xnup up_b sel phi2d vdd vss sg13g2_nand2_1 ; one 1 um PMOS gate, about 2 fF
xiup up up_b vdd vss sg13g2_inv_1 ; one 0.5 um NMOS gate
xndown down_b sel_b phi2d vdd vss sg13g2_nand2_1 ; as up_b
xidown down down_b vdd vss sg13g2_inv_1 ; as up

* Reference switches, PMOS to REFP and NMOS to REFN
xrpp botp up_b refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.6 V of overdrive at REFP, RC well under 1 ns
xrpn botp down refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.9 V of overdrive at REFN
xrnp botn down_b refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn botn up refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ankora_dac_unit

.subckt ankora_dac inp inn refp refn vcmi topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 phi1 phi1e phi2d vdd vss

* Local phase complement
xiphi phi1_b phi1 vdd vss sg13g2_inv_4 ; 30 sampling PMOS gates and their bus, about 120 fF

* Fifteen unit elements
xu0 inp inn refp refn topp topn sel0 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu1 inp inn refp refn topp topn sel1 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu2 inp inn refp refn topp topn sel2 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu3 inp inn refp refn topp topn sel3 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu4 inp inn refp refn topp topn sel4 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu5 inp inn refp refn topp topn sel5 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu6 inp inn refp refn topp topn sel6 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu7 inp inn refp refn topp topn sel7 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu8 inp inn refp refn topp topn sel8 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu9 inp inn refp refn topp topn sel9 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu10 inp inn refp refn topp topn sel10 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu11 inp inn refp refn topp topn sel11 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu12 inp inn refp refn topp topn sel12 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu13 inp inn refp refn topp topn sel13 phi2d phi1 phi1_b vdd vss ankora_dac_unit
xu14 inp inn refp refn topp topn sel14 phi2d phi1 phi1_b vdd vss ankora_dac_unit

* Top plates to VCMI, opened first by phi1e
xtp topp phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.8 V of overdrive at 0.3 V, 2 pF in under 1 ns
xtn topn phi1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Driver decoupling
* A phi2d edge swings fifteen driver outputs and their switch gates, about 0.3 pC from vdd
* with a 0.9 mA peak. The 1 ohm supply holds that to about 1 mV over the edge, and 10 pF
* takes the first 0.1 ns with a few millivolts.
xdec vdd vss cap_cmim w=82u l=82u ; 10 pF, 6.7e3 um2

* Reference decoupling
xdrp refp vss cap_cmim w=82u l=82u ; 10 pF, holds the 2 pF step to about 30 mV
xdrn refn vss cap_cmim w=82u l=82u

* Wire loads
* The 15 unit elements stand in a row about 380 um long, unit 0 at the left end. The phases
* enter at the right end from the clock generator, the top plates drop to int1 below the
* middle of the row, and the select lines come up from the logic at the bottom right of the
* macro and run along the row's lower edge.
xwtp topp vss cparasitic c=40f ; top-plate bus across 15 units and down to int1, about 400 um of top metal
xwtn topn vss cparasitic c=40f ; as topp
xwphi1 phi1 vss cparasitic c=48f ; across the 30 sampling NMOS gates, about 380 um
xwphi1b phi1_b vss cparasitic c=48f ; across the 30 sampling PMOS gates, about 380 um
xwphi2d phi2d vss cparasitic c=48f ; across the 30 driver inputs, about 380 um
xwinp inp vss cparasitic c=48f ; across the 15 sampling switches, about 380 um
xwinn inn vss cparasitic c=48f ; as inp
xwrefp refp vss cparasitic c=48f ; across the 30 reference switches, about 380 um
xwrefn refn vss cparasitic c=48f ; as refp
xws0 sel0 vss cparasitic c=67f ; from the logic to unit 0, about 535 um
xws1 sel1 vss cparasitic c=64f ; from the logic to unit 1, about 510 um
xws2 sel2 vss cparasitic c=60f ; from the logic to unit 2, about 485 um
xws3 sel3 vss cparasitic c=57f ; from the logic to unit 3, about 460 um
xws4 sel4 vss cparasitic c=54f ; from the logic to unit 4, about 435 um
xws5 sel5 vss cparasitic c=51f ; from the logic to unit 5, about 410 um
xws6 sel6 vss cparasitic c=48f ; from the logic to unit 6, about 385 um
xws7 sel7 vss cparasitic c=45f ; from the logic to unit 7, about 360 um
xws8 sel8 vss cparasitic c=42f ; from the logic to unit 8, about 335 um
xws9 sel9 vss cparasitic c=38f ; from the logic to unit 9, about 310 um
xws10 sel10 vss cparasitic c=35f ; from the logic to unit 10, about 285 um
xws11 sel11 vss cparasitic c=32f ; from the logic to unit 11, about 260 um
xws12 sel12 vss cparasitic c=29f ; from the logic to unit 12, about 235 um
xws13 sel13 vss cparasitic c=26f ; from the logic to unit 13, about 210 um
xws14 sel14 vss cparasitic c=23f ; from the logic to unit 14, about 185 um

.ends ankora_dac
