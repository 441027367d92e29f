* Programmable gain-enhanced current-mirror OTA
.subckt ankora_ota1 inp inn outp outn br0 br1 br2 phi1 phi1_b phi2 phi2_b rst vcm vcmfb_pre ibias pd vdd vss

* local logic, branch k on when its enable is high and pd is low
XMIPDN pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIPDP pd_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMIRSTN rst_b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIRSTP rst_b rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMIEN0N en0_b pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIEN0P en0_b pd_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMIBR1N br0_b br0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIBR1P br0_b br0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMOR1NA en1 br0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMOR1NB en1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMOR1PA nor1 br0_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; static logic, series pair
XMOR1PB en1 pd nor1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; static logic, series pair
XMIEN1N en1_b en1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIEN1P en1_b en1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMIBR2N br1_b br1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIBR2P br1_b br1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMOR2NA en2 br1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMOR2NB en2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMOR2PA nor2 br1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; static logic, series pair
XMOR2PB en2 pd nor2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; static logic, series pair
XMIEN2N en2_b en2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIEN2P en2_b en2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMIBR3N br2_b br2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIBR3P br2_b br2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small
XMOR3NA en3 br2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMOR3NB en3 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMOR3PA nor3 br2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; static logic, series pair
XMOR3PB en3 pd nor3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; static logic, series pair
XMIEN3N en3_b en3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static logic, small
XMIEN3P en3_b en3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static logic, small

* bias reference and tail
XMB ibias ibias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA diode, gm/ID 12
XMBOFF ibias pd_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; power-down pull-up
XMT tail ibias vdd vdd sg13_lv_pmos w=4.04u l=2u ng=1 as=1.3736p ad=1.3736p ps=8.76u pd=8.76u ; 1.79 uA tail, gm/ID 12, long L for output resistance

* Input pair with its bulk at vdd: the body effect lifts the tail node and
* leaves headroom for the degenerated mirror at VCMI = 0.25 V and ss 0 C.
XM1 x1 inp tail vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; gm/ID 25, weak inversion, 48 um2 for flicker
XM2 x2 inn tail vdd sg13_lv_pmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; gm/ID 25, weak inversion, 48 um2 for flicker

* Mirror loads from 0.3 um unit fingers: six diode units and one unit
* cross-coupled to the other side, so the differential mirror gain is
* (6 + 1) / (6 - 1) = 1.4 with no extra current. The shared source resistor
* brings the effective gm/ID down to about 8.5, which cuts the mirror noise.
XMD1 x1 x1 s1 vss sg13_lv_nmos w=1.8u l=0.5u ng=6 as=0.432p ad=0.342p ps=5.28u pd=4.08u ; 6 units, gm/ID 25 in the device
XMD2 x2 x2 s2 vss sg13_lv_nmos w=1.8u l=0.5u ng=6 as=0.432p ad=0.342p ps=5.28u pd=4.08u ; 6 units, gm/ID 25 in the device
XMC1 x1 x2 s1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 unit, gain enhancement
XMC2 x2 x1 s2 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 unit, gain enhancement
XRS1 s1 vss vss rhigh w=0.5u l=28u b=0 ; 83 kOhm degeneration
XRS2 s2 vss vss rhigh w=0.5u l=28u b=0 ; 83 kOhm degeneration

* output branch 0, always on
XMN0P outp gn0p sn0p vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; 7 units, ratio 1, 0.95 uA
XRN0P sn0p vss vss rhigh w=0.5u l=28u b=0 ; matches the load resistor
XMN0N outn gn0n sn0n vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; 7 units, ratio 1, 0.95 uA
XRN0N sn0n vss vss rhigh w=0.5u l=28u b=0 ; matches the load resistor
XMP0P outp gp0 vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 5.5, 6 um2 for flicker
XMP0N outn gp0 vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 5.5, 6 um2 for flicker
XSN0P gn0p pd_b x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the mirror node
XSL0P gn0p en0_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XSN0N gn0n pd_b x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the mirror node
XSL0N gn0n en0_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XSG0N gp0 pd_b ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the control node
XSG0P gp0 en0_b ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the control node
XSH0 gp0 pd_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* output branch 1, enabled by br0
XMN1P outp gn1p sn1p vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; 7 units, ratio 1, 0.95 uA
XRN1P sn1p vss vss rhigh w=0.5u l=28u b=0 ; matches the load resistor
XMN1N outn gn1n sn1n vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; 7 units, ratio 1, 0.95 uA
XRN1N sn1n vss vss rhigh w=0.5u l=28u b=0 ; matches the load resistor
XMP1P outp gp1 vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 5.5, 6 um2 for flicker
XMP1N outn gp1 vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 5.5, 6 um2 for flicker
XSN1P gn1p en1 x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the mirror node
XSL1P gn1p en1_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XSN1N gn1n en1 x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the mirror node
XSL1N gn1n en1_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XSG1N gp1 en1 ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the control node
XSG1P gp1 en1_b ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the control node
XSH1 gp1 en1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* output branch 2, enabled by br1
XMN2P outp gn2p sn2p vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; 7 units, ratio 1, 0.95 uA
XRN2P sn2p vss vss rhigh w=0.5u l=28u b=0 ; matches the load resistor
XMN2N outn gn2n sn2n vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; 7 units, ratio 1, 0.95 uA
XRN2N sn2n vss vss rhigh w=0.5u l=28u b=0 ; matches the load resistor
XMP2P outp gp2 vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 5.5, 6 um2 for flicker
XMP2N outn gp2 vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 5.5, 6 um2 for flicker
XSN2P gn2p en2 x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the mirror node
XSL2P gn2p en2_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XSN2N gn2n en2 x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the mirror node
XSL2N gn2n en2_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XSG2N gp2 en2 ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the control node
XSG2P gp2 en2_b ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the control node
XSH2 gp2 en2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* output branch 3, enabled by br2
XMN3P outp gn3p sn3p vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; 7 units, ratio 1, 0.95 uA
XRN3P sn3p vss vss rhigh w=0.5u l=28u b=0 ; matches the load resistor
XMN3N outn gn3n sn3n vss sg13_lv_nmos w=2.1u l=0.5u ng=7 as=0.444p ad=0.444p ps=5.36u pd=5.36u ; 7 units, ratio 1, 0.95 uA
XRN3N sn3n vss vss rhigh w=0.5u l=28u b=0 ; matches the load resistor
XMP3P outp gp3 vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 5.5, 6 um2 for flicker
XMP3N outn gp3 vdd vdd sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gm/ID 5.5, 6 um2 for flicker
XSN3P gn3p en3 x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the mirror node
XSL3P gn3p en3_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XSN3N gn3n en3 x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the mirror node
XSL3N gn3n en3_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XSG3N gp3 en3 ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the control node
XSG3P gp3 en3_b ctrl vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, loads the control node
XSH3 gp3 en3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* switched-capacitor common-mode feedback
XCCP outp ctrl cap_cmim w=14u l=14u ; 0.30 pF, also sets the output load
XCCN outn ctrl cap_cmim w=14u l=14u ; 0.30 pF, also sets the output load
XCRP crp_a crp_b cap_cmim w=8u l=8u ; 0.10 pF, a quarter of the error per cycle
XCRN crn_a crn_b cap_cmim w=8u l=8u ; 0.10 pF, a quarter of the error per cycle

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
* The block is planned at about 100 by 80 um. The input pair, tail, mirror diodes and branch
* switches form a centre column, the four outp branches are stacked on its left and the four
* outn branches on its right with branch 0 nearest the top, and the CMFB capacitors and
* switches run along the top. The inputs and outputs leave on the right towards int1.
XWOP outp vss cparasitic c=15f ; across the four outp branches, to its CMFB capacitor and out to int1, about 120 um
XWON outn vss cparasitic c=15f ; as outp
XWIP inp vss cparasitic c=6f ; from the edge to the pair's gates, about 50 um
XWIN inn vss cparasitic c=6f ; as inp
XWX1 x1 vss cparasitic c=4f ; pair drains to the mirror diodes and branch switches, about 30 um
XWX2 x2 vss cparasitic c=4f ; as x1
XWGN0P gn0p vss cparasitic c=3f ; from its switch to branch 0, about 25 um
XWGN0N gn0n vss cparasitic c=3f ; as gn0p
XWGN1P gn1p vss cparasitic c=5f ; from its switch to branch 1, about 40 um
XWGN1N gn1n vss cparasitic c=5f ; as gn1p
XWGN2P gn2p vss cparasitic c=7f ; from its switch to branch 2, about 55 um
XWGN2N gn2n vss cparasitic c=7f ; as gn2p
XWGN3P gn3p vss cparasitic c=9f ; from its switch to branch 3, about 70 um
XWGN3N gn3n vss cparasitic c=9f ; as gn3p
XWGP0 gp0 vss cparasitic c=8f ; from its switches to both pull-ups of branch 0, about 60 um
XWGP1 gp1 vss cparasitic c=9f ; from its switches to both pull-ups of branch 1, about 75 um
XWGP2 gp2 vss cparasitic c=11f ; from its switches to both pull-ups of branch 2, about 90 um
XWGP3 gp3 vss cparasitic c=13f ; from its switches to both pull-ups of branch 3, about 105 um
XWCTRL ctrl vss cparasitic c=12f ; along the CMFB capacitors and down to the four gate switches, about 100 um
XWTAIL tail vss cparasitic c=4f ; tail device to the pair's common-centroid sources, about 30 um
XWIB ibias vss cparasitic c=5f ; from the edge to the diode, the tail gate and its pull-up, about 40 um

.ends ankora_ota1
