* Ankora bias generator

* Replica loop amplifier
* Holds a pull-up copy's drain (sense) at VCM by moving its gate (pre). The preset falls to
* 0.33 V at ss, 1.08 V, 70 C, below the output range of a five-transistor stage, so the
* amplifier mirrors both currents of its pair to the output.
.subckt ankora_bias_loop pre sense vcm nb vdd vss
xmt tail nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/4 of the bias core's unit, about 0.1 uA
xma sense_m sense tail vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; low gm/ID keeps the crossover below the pull-up copy's pole
xmb ref_m vcm tail vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matches xma
xmm sense_m sense_m vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L for mirror accuracy
xmn ref_m ref_m vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xmm
xmp pre sense_m vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 with xmm
xmq fold ref_m vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 with xmn
xmd fold fold vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long L for mirror accuracy
xmo pre fold vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1:1 with xmd
xcc sense pre cap_cmim w=16u l=16u ; 0.38 pF Miller capacitor, phase margin over 60 deg
xcr pre vdd cap_cmim w=18u l=18u ; 0.5 pF holds the preset against the CMFB charge
.ends ankora_bias_loop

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
xmpd3 vcmfb1_pre en_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; preset to vdd, so the pull-up copy starts off
xmpd4 vcmfb2_pre en_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xmpd3

* OTA reference sinks, 0.5 uA each
xmo1 ib_ota1 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 with xmnb
xmo2 ib_ota2 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 with xmnb

* OTA1 output branch replica
* Every device copies its OTA1 counterpart, and the tail copies take their gate from OTA1's own
* bias diode on ib_ota1, so the preset follows OTA1's tail current, mirror and degeneration at
* every corner. Two tail copies in series carry half the tail current, because a single
* half-width device carried up to 6 % more than half.
xmr1ta rep1_mid ib_ota1 vdd vdd sg13_lv_pmos w=4.04u l=2u ng=1 as=1.3736p ad=1.3736p ps=8.76u pd=8.76u ; copy of the OTA1 tail
xmr1tb rep1_tail ib_ota1 rep1_mid vdd sg13_lv_pmos w=4.04u l=2u ng=1 as=1.3736p ad=1.3736p ps=8.76u pd=8.76u ; second tail copy, halves the current
xmr1i rep1_mirror vcmi rep1_tail vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; copy of one input device, puts the tail copy at the tail's drain voltage
xmr1d rep1_mirror rep1_mirror rep1_mirror_s vss sg13_lv_nmos w=1.8u l=0.5u ng=6 as=0.432p ad=0.342p ps=5.28u pd=4.08u ; copy of the six diode units
xmr1c rep1_mirror rep1_mirror rep1_mirror_s vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of the cross-coupled unit, both gates meet at balance
xrr1d rep1_mirror_s vss vss rhigh w=0.5u l=28u b=0 ; copy of the 83 kOhm degeneration
xmr1n rep1_drain rep1_mirror rep1_branch_s vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; copy of one branch device, 7 units
xrr1n rep1_branch_s vss vss rhigh w=0.5u l=28u b=0 ; copy of the branch resistor
xmr1p rep1_drain vcmfb1_pre vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of one OTA1 pull-up

* OTA1 replica loop, holds the pull-up copy's drain at VCM
xloop1 vcmfb1_pre rep1_drain vcm nb vdd vss ankora_bias_loop

* OTA2 output branch replica
* Built as the OTA1 replica, from OTA2's bias diode on ib_ota2.
xmr2ta rep2_mid ib_ota2 vdd vdd sg13_lv_pmos w=2.03u l=2u ng=1 as=0.6902p ad=0.6902p ps=4.74u pd=4.74u ; copy of the OTA2 tail
xmr2tb rep2_tail ib_ota2 rep2_mid vdd sg13_lv_pmos w=2.03u l=2u ng=1 as=0.6902p ad=0.6902p ps=4.74u pd=4.74u ; second tail copy, halves the current
xmr2i rep2_mirror vcmi rep2_tail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of one input device, puts the tail copy at the tail's drain voltage
xmr2d rep2_mirror rep2_mirror rep2_mirror_s vss sg13_lv_nmos w=0.6u l=2u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; copy of the mirror diode, 2 units
xrr2d rep2_mirror_s vss vss rhigh w=0.5u l=20u b=0 ; copy of the 59 kOhm degeneration
xmr2n rep2_drain rep2_mirror rep2_branch_s vss sg13_lv_nmos w=1.2u l=2u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; copy of one output device, 4 units
xrr2n rep2_branch_s vss vss rhigh w=0.5u l=10u b=0 ; copy of the output resistor
xmr2p rep2_drain vcmfb2_pre vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of one OTA2 pull-up

* OTA2 replica loop
xloop2 vcmfb2_pre rep2_drain vcm nb vdd vss ankora_bias_loop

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

* Slow the Schmitt stage's flip to about 0.1 us. Unloaded, it regenerates in a fraction of a
* nanosecond while its input ramps at about 60 mV/us, so a simulator step of tens of
* nanoseconds spans the whole flip, and the whole-macro runs stopped there with "timestep too
* small". Three inverters then sharpen the edge stage by stage for the flip-flops that ready
* releases. On their own they did not remove the power bench's stop at this edge; the benches'
* ready guard holds the step short there (Design notes, Stops at the ready detector).
xcrb ready_b vss cap_cmim w=18u l=18u ; 0.49 pF, flip over several steps
xrd1 ready_s1 ready_b vdd vss sg13g2_inv_1
xrd2 ready_s2 ready_s1 vdd vss sg13g2_inv_1
xrd3 ready ready_s2 vdd vss sg13g2_inv_1

* Wire loads
* The block is planned at about 110 by 90 um at the left end of the row that holds the OTAs,
* beside OTA1 and below the DAC, with the logic at the far end of the macro.
xwib1 ib_ota1 vss cparasitic c=8f ; to OTA1 beside it and to the OTA1 tail copies, about 60 um
xwib2 ib_ota2 vss cparasitic c=31f ; along the row to OTA2 and to the OTA2 tail copies, about 250 um
xwpre1 vcmfb1_pre vss cparasitic c=8f ; to the CMFB switches along the top of OTA1, about 60 um
xwpre2 vcmfb2_pre vss cparasitic c=29f ; along the row to the CMFB switches of OTA2, about 230 um
xwvcmi vcmi vss cparasitic c=37f ; to the replicas' input copies, the DAC's top-plate switches, int1 and int2, about 290 um
xwready ready vss cparasitic c=39f ; to the logic at the bottom right, about 310 um
xwen en vss cparasitic c=5f ; from the edge to its inverter and the mirror clamp, about 40 um
xwpd pd vss cparasitic c=10f ; to the start-up, the sink clamp and the ready discharge, about 80 um
xwenb en_buf vss cparasitic c=8f ; to the divider switch and the preset clamps, about 60 um
xwnb nb vss cparasitic c=10f ; from the core to the OTA sinks, the replica loops and the start-up sense, about 80 um
xwpg pg vss cparasitic c=5f ; from the core to the ready mirror and the clamp, about 40 um
xwvcm vcm vss cparasitic c=8f ; from the VCM capacitor to the divider and both replica loops, about 60 um

.ends ankora_bias
