* Current-mirror OTA of the second integrator
.subckt ankora_ota2 inp inn outp outn phi1 phi1_b phi2 phi2_b rst vcm vcmfb_pre ibias pd vdd vss

* local logic
XMIPDN pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIPDP pd_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMIRSTN rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIRSTP rst_b rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small

* bias reference and tail
XMB ibias ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA diode, gm/ID 12
XMBOFF ibias pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; power-down pull-up
XMT tail ibias vdd vdd sg13_lv_pmos w=2.03u l=2u ng=1 as=0.6902p ad=0.6902p ps=4.74u pd=4.74u ; 0.95 uA tail, gm/ID 12, long L for output resistance

* input pair, bulk at vdd to lift the tail node
XM1 x1 inp tail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; gm/ID 26, weak inversion
XM2 x2 inn tail vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; gm/ID 26, weak inversion

* mirror loads
XMD1 x1 x1 s1 vss sg13_lv_nmos w=0.6u l=2u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; 2 units, gm/ID 16 in the device, 11 with its resistor
XMD2 x2 x2 s2 vss sg13_lv_nmos w=0.6u l=2u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; 2 units, gm/ID 16 in the device, 11 with its resistor
XMDOFF1 x1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; power-down pull-down
XMDOFF2 x2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; power-down pull-down
XRS1 s1 vss vss rhigh w=0.5u l=20u b=0 ; 59 kOhm degeneration, raises output resistance
XRS2 s2 vss vss rhigh w=0.5u l=20u b=0 ; 59 kOhm degeneration, raises output resistance

* outputs, mirror ratio 2
XMNP outp x1 spo vss sg13_lv_nmos w=1.2u l=2u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; 4 units, mirror ratio 2, 1 uA
XRNP spo vss vss rhigh w=0.5u l=10u b=0 ; half the load resistor at twice the current
XMNN outn x2 sno vss sg13_lv_nmos w=1.2u l=2u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; 4 units, mirror ratio 2, 1 uA
XRNN sno vss vss rhigh w=0.5u l=10u b=0 ; half the load resistor at twice the current
XMPP outp gp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 6.5, 4 um2
XMPN outn gp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 6.5, 4 um2

* pull-up gates follow the control node, or vdd in power-down
XSGN gp pd_b ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XSGP gp pd ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XSH gp pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* switched-capacitor common-mode feedback
XCCP outp ctrl cap_cmim w=8.2u l=8.2u ; 0.10 pF, small beside the 0.5 pF feedback
XCCN outn ctrl cap_cmim w=8.2u l=8.2u ; 0.10 pF, small beside the 0.5 pF feedback
XCRP crp_a crp_b cap_cmim w=5.8u l=5.8u ; 0.05 pF, a third of the error per cycle
XCRN crn_a crn_b cap_cmim w=5.8u l=5.8u ; 0.05 pF, a third of the error per cycle

* Cr between vcm and vcmfb_pre in phi1, beside Cc in phi2
XT1APN crp_a phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT1APP crp_a phi1_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT1BPN crp_b phi1 vcmfb_pre vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT1BPP crp_b phi1_b vcmfb_pre vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT2APN crp_a phi2 outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT2APP crp_a phi2_b outp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT2BPN crp_b phi2 ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT2BPP crp_b phi2_b ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT1ANN crn_a phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT1ANP crn_a phi1_b vcm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT1BNN crn_b phi1 vcmfb_pre vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT1BNP crn_b phi1_b vcmfb_pre vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT2ANN crn_a phi2 outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT2ANP crn_a phi2_b outn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT2BNN crn_b phi2 ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XT2BNP crn_b phi2_b ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch

* control node preset during reset
XTRSTN ctrl rst vcmfb_pre vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch
XTRSTP ctrl rst_b vcmfb_pre vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small switch

* Wire loads
* The block is planned at about 50 by 40 um, the pair and tail in the middle, each side's
* mirror diode, output device and pull-up in a column beside them, and the CMFB capacitors
* along the top.
XWOP outp vss cparasitic c=5f ; output device to its pull-up, its CMFB capacitor and out to int2, about 40 um
XWON outn vss cparasitic c=5f ; as outp
XWIP inp vss cparasitic c=3f ; from the edge to the pair's gate, about 25 um
XWIN inn vss cparasitic c=3f ; as inp
XWX1 x1 vss cparasitic c=3f ; pair drain to the mirror diode and output device, about 20 um
XWX2 x2 vss cparasitic c=3f ; as x1
XWGP gp vss cparasitic c=5f ; from its switches to both pull-ups, about 40 um
XWCTRL ctrl vss cparasitic c=5f ; along the CMFB capacitors to the gate switches, about 40 um
XWTAIL tail vss cparasitic c=2f ; tail device to the pair's sources, about 15 um
XWIB ibias vss cparasitic c=3f ; from the edge to the diode and the tail gate, about 25 um

.ends ankora_ota2
