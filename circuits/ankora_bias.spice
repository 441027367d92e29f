* Ankora bias generator

.subckt ankora_bias en vcm ib_ota1 ib_ota2 vcmfb1_pre vcmfb2_pre vcmi ready vdd vss

* Enable and its complement
xen1 pd en vdd vss sg13g2_inv_1
xen2 en_buf pd vdd vss sg13g2_inv_1

* Constant-gm core, I = n UT ln(4) / R = 0.5 uA with both NMOS in weak inversion
xmnb nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit, gm/ID about 25
xmna pg nb ns vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 4 x unit sets ln(4)
xrs ns vss vss rppd w=0.5u l=62u b=5 ; 6 x 62 um, about 190 kohm
xmpa pg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L for mirror accuracy
xmpb nb pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xmpa
xcpg pg vdd cap_cmim w=8u l=8u ; 100 fF, keeps the mirror quiet when the flash kicks the supply

* Start-up: a skewed inverter senses nb and pulls pg down while the core is off
xms1 pg st vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; kick, off once nb rises
xms2 st pd vdd vdd sg13_lv_pmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, about 40 nA
xms3 st nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trips near 0.25 V on nb
xms4 st pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; hold the kick off in sleep

* Power-down clamps
xmpd1 pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror off
xmpd2 nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sinks off

* OTA reference sinks, 0.5 uA each
xmo1 ib_ota1 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 with xmnb
xmo2 ib_ota2 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 with xmnb

* CMFB preset replicas of one OTA output pull-up
xmr1s vcmfb1_pre nb vss vss sg13_lv_nmos w=3.8u l=2u ng=1 as=1.292p ad=1.292p ps=8.28u pd=8.28u ; 0.95 uA, one OTA1 branch
xmr1p vcmfb1_pre vcmfb1_pre vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of an OTA1 pull-up
xcr1 vcmfb1_pre vdd cap_cmim w=18u l=18u ; 0.5 pF holds the preset against the CMFB charge
xmr2s vcmfb2_pre nb vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.0 uA, one OTA2 branch
xmr2p vcmfb2_pre vcmfb2_pre vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of an OTA2 pull-up
xcr2 vcmfb2_pre vdd cap_cmim w=18u l=18u ; 0.5 pF holds the preset against the CMFB charge

* VCMI divider from VCM, cut in sleep
xrv1 vcm vcmi vss rhigh w=0.5u l=22u b=5 ; 6 x 22 um, about 400 kohm, 0.75 uA from VCM
xrv2 vcmi vb vss rhigh w=0.5u l=22u b=5
xmv vb en_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; divider switch
xcv vcmi vss cap_cmim w=26u l=26u ; 1 pF for the top-plate charge
xcvcm vcm vss cap_cmim w=58u l=58u ; 5 pF on VCM

* Ready once a copy of the core current has charged a timing capacitor
xmpr rr pg vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/16 of xmpa, about 30 nA
xcrr rr vss cap_cmim w=18u l=18u ; 0.5 pF, about 11 us to the upper threshold at tt
xmrr rr pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; discharge in sleep

* Schmitt stage on the ramp, so ready switches cleanly near 0.75 V
xsn1 sx rr vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, limits the crowbar current of the slow ramp
xsn2 ready_b rr sx vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsn3 vdd ready_b sx vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; against xsn1 sets the upper threshold
xsp1 sy rr vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, limits the crowbar current of the slow ramp
xsp2 ready_b rr sy vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsp3 vss ready_b sy vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; against xsp1 sets the lower threshold
xrd ready ready_b vdd vss sg13g2_inv_1

* Wire loads
* The block is planned at about 80 by 90 um at the left end of the row that holds the OTAs,
* beside OTA1 and below the DAC, with the logic at the far end of the macro.
xwib1 ib_ota1 vss cparasitic c=5f ; to OTA1 beside it, about 40 um
xwib2 ib_ota2 vss cparasitic c=29f ; along the row to OTA2, about 230 um
xwpre1 vcmfb1_pre vss cparasitic c=8f ; to the CMFB switches along the top of OTA1, about 60 um
xwpre2 vcmfb2_pre vss cparasitic c=29f ; along the row to the CMFB switches of OTA2, about 230 um
xwvcmi vcmi vss cparasitic c=34f ; to the DAC's top-plate switches, int1 and int2, about 270 um
xwready ready vss cparasitic c=39f ; to the logic at the bottom right, about 310 um
xwen en vss cparasitic c=5f ; from the edge to its inverter and the mirror clamp, about 40 um
xwpd pd vss cparasitic c=10f ; to the start-up, the sink clamp and the ready discharge, about 80 um
xwenb en_buf vss cparasitic c=5f ; to the divider switch, about 40 um
xwnb nb vss cparasitic c=8f ; from the core to the OTA sinks, the replicas and the start-up sense, about 60 um
xwpg pg vss cparasitic c=5f ; from the core to the ready mirror and the clamp, about 40 um

.ends ankora_bias
