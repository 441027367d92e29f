* Ankora flash quantizer

.subckt ankora_flash_comparator inp inn thp thn strobe tail comp spare vdd vss

* Input devices on one tail, the adder output and a threshold tap per side
* NMOS at the 0.6 V common mode keep 0.6 V of gate drive at every supply, so they sit
* in moderate inversion (gm/ID 7 to 9.5) where a common-mode step moves a tap pair's
* weight far less than in weak inversion.
XM1 dp inp s vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; 2.5 um2, offset against gate load on the adder
XM2 dp thn s vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; as XM1
XM3 dq inn s vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; as XM1
XM4 dq thp s vss sg13_lv_nmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; as XM1
XMT s tail vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; limits the strobe current and the kick

* Regenerative pair
XMN1 outp outn dp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 outn outp dq vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset to vdd while the strobe is low
XMR1 outp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 outn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 dp tail vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4 dq tail vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Outputs
* Both latch nodes rest high, so comp and spare rest low and one of them rises.
* Each latch node carries one kit inverter, so the load is the same on both sides.
XI1 comp outp vdd vss sg13g2_inv_1
XI2 spare outn vdd vss sg13g2_inv_1

.ends ankora_flash_comparator

* Threshold tap: a scaled copy of one adder output node
* The top plate is reset to vcm with the adder's, and the bottom plate moves from its
* ladder tap to vcm when phi2 rises, as the adder's bottom plates do. With two gates
* on each tap against fifteen on each adder output, every capacitance is two
* fifteenths of the adder's, so the tap takes the adder's attenuation and the
* strobe's kick at every corner.
.subckt ankora_flash_tap top lad vcm phi1 phi1_b phi2 phi2_b vdd vss
XC top bot cap_cmim w=9.43u l=9.43u ; 133 fF, 2/15 of the adder's five 200 fF units
XTN top phi1 vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, as the adder's reset scaled
XTP top phi1_b vcm vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
XLN bot phi2_b lad vss sg13_lv_nmos w=0.67u l=0.13u ng=1 as=0.228p ad=0.228p ps=2.02u pd=2.02u
XLP bot phi2 lad vdd sg13_lv_pmos w=1.33u l=0.13u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u
XVN bot phi2 vcm vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u ; adder's 2 um per 200 fF scaled
XVP bot phi2_b vcm vdd sg13_lv_pmos w=2.7u l=0.13u ng=1 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; adder's 4 um per 200 fF scaled
XWB bot vss cparasitic c=3.3f
XWT top vss cparasitic c=6.6f
.ends ankora_flash_tap

.subckt ankora_flash inp inn refp refn vcm phi1 phi1_b phi2 phi2_b strobe capture comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 pd vdd vss

* Strobe buffer for 15 tails and 60 resets
XSB1P sb strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB1N sb strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB2P st sb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 100 fF of gates and bus
XSB2N st sb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Ladder power-down switches
XMPD ltop pd refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; few hundred ohms against the ladder
XMNDI pd_b pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDN pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND lbot pd_b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; few hundred ohms against the ladder

* Threshold ladder
* 75 equal units from REFP to REFN, 8 mV each, with the taps on the middle 15 nodes.
* A tap passes on 5 alpha of its step, 40 alpha, half the comparator LSB of 80 alpha,
* and each comparator sees two taps moving apart. Equal units keep the ratio exact.
.subckt ankora_flash_unit a b vss
XR a b vss rppd w=0.5u l=6.2u b=0 ; about 3.2 kohm, 2.5 uA through the ladder
.ends ankora_flash_unit
XU0 ltop u1 vss ankora_flash_unit
XU1 u1 u2 vss ankora_flash_unit
XU2 u2 u3 vss ankora_flash_unit
XU3 u3 u4 vss ankora_flash_unit
XU4 u4 u5 vss ankora_flash_unit
XU5 u5 u6 vss ankora_flash_unit
XU6 u6 u7 vss ankora_flash_unit
XU7 u7 u8 vss ankora_flash_unit
XU8 u8 u9 vss ankora_flash_unit
XU9 u9 u10 vss ankora_flash_unit
XU10 u10 u11 vss ankora_flash_unit
XU11 u11 u12 vss ankora_flash_unit
XU12 u12 u13 vss ankora_flash_unit
XU13 u13 u14 vss ankora_flash_unit
XU14 u14 u15 vss ankora_flash_unit
XU15 u15 u16 vss ankora_flash_unit
XU16 u16 u17 vss ankora_flash_unit
XU17 u17 u18 vss ankora_flash_unit
XU18 u18 u19 vss ankora_flash_unit
XU19 u19 u20 vss ankora_flash_unit
XU20 u20 u21 vss ankora_flash_unit
XU21 u21 u22 vss ankora_flash_unit
XU22 u22 u23 vss ankora_flash_unit
XU23 u23 u24 vss ankora_flash_unit
XU24 u24 u25 vss ankora_flash_unit
XU25 u25 u26 vss ankora_flash_unit
XU26 u26 u27 vss ankora_flash_unit
XU27 u27 u28 vss ankora_flash_unit
XU28 u28 u29 vss ankora_flash_unit
XU29 u29 lad14 vss ankora_flash_unit
XU30 lad14 lad13 vss ankora_flash_unit
XU31 lad13 lad12 vss ankora_flash_unit
XU32 lad12 lad11 vss ankora_flash_unit
XU33 lad11 lad10 vss ankora_flash_unit
XU34 lad10 lad9 vss ankora_flash_unit
XU35 lad9 lad8 vss ankora_flash_unit
XU36 lad8 lad7 vss ankora_flash_unit
XU37 lad7 lad6 vss ankora_flash_unit
XU38 lad6 lad5 vss ankora_flash_unit
XU39 lad5 lad4 vss ankora_flash_unit
XU40 lad4 lad3 vss ankora_flash_unit
XU41 lad3 lad2 vss ankora_flash_unit
XU42 lad2 lad1 vss ankora_flash_unit
XU43 lad1 lad0 vss ankora_flash_unit
XU44 lad0 w1 vss ankora_flash_unit
XU45 w1 w2 vss ankora_flash_unit
XU46 w2 w3 vss ankora_flash_unit
XU47 w3 w4 vss ankora_flash_unit
XU48 w4 w5 vss ankora_flash_unit
XU49 w5 w6 vss ankora_flash_unit
XU50 w6 w7 vss ankora_flash_unit
XU51 w7 w8 vss ankora_flash_unit
XU52 w8 w9 vss ankora_flash_unit
XU53 w9 w10 vss ankora_flash_unit
XU54 w10 w11 vss ankora_flash_unit
XU55 w11 w12 vss ankora_flash_unit
XU56 w12 w13 vss ankora_flash_unit
XU57 w13 w14 vss ankora_flash_unit
XU58 w14 w15 vss ankora_flash_unit
XU59 w15 w16 vss ankora_flash_unit
XU60 w16 w17 vss ankora_flash_unit
XU61 w17 w18 vss ankora_flash_unit
XU62 w18 w19 vss ankora_flash_unit
XU63 w19 w20 vss ankora_flash_unit
XU64 w20 w21 vss ankora_flash_unit
XU65 w21 w22 vss ankora_flash_unit
XU66 w22 w23 vss ankora_flash_unit
XU67 w23 w24 vss ankora_flash_unit
XU68 w24 w25 vss ankora_flash_unit
XU69 w25 w26 vss ankora_flash_unit
XU70 w26 w27 vss ankora_flash_unit
XU71 w27 w28 vss ankora_flash_unit
XU72 w28 w29 vss ankora_flash_unit
XU73 w29 w30 vss ankora_flash_unit
XU74 w30 lbot vss ankora_flash_unit

* Threshold taps
XT0 th0 lad0 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT1 th1 lad1 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT2 th2 lad2 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT3 th3 lad3 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT4 th4 lad4 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT5 th5 lad5 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT6 th6 lad6 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT7 th7 lad7 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT8 th8 lad8 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT9 th9 lad9 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT10 th10 lad10 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT11 th11 lad11 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT12 th12 lad12 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT13 th13 lad13 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap
XT14 th14 lad14 vcm phi1 phi1_b phi2 phi2_b vdd vss ankora_flash_tap

* Supply decoupling
* The resets draw about 1 pC from vdd as the strobe falls.
XCDD vdd vss cap_cmim w=70u l=70u m=4

* Comparators, placed in pairs k and 14 - k so that each tap runs across one pair
XC0 inp inn th14 th0 st phi2 comp0 sp0 vdd vss ankora_flash_comparator
XC1 inp inn th13 th1 st phi2 comp1 sp1 vdd vss ankora_flash_comparator
XC2 inp inn th12 th2 st phi2 comp2 sp2 vdd vss ankora_flash_comparator
XC3 inp inn th11 th3 st phi2 comp3 sp3 vdd vss ankora_flash_comparator
XC4 inp inn th10 th4 st phi2 comp4 sp4 vdd vss ankora_flash_comparator
XC5 inp inn th9 th5 st phi2 comp5 sp5 vdd vss ankora_flash_comparator
XC6 inp inn th8 th6 st phi2 comp6 sp6 vdd vss ankora_flash_comparator
XC7 inp inn th7 th7 st phi2 comp7 sp7 vdd vss ankora_flash_comparator
XC8 inp inn th6 th8 st phi2 comp8 sp8 vdd vss ankora_flash_comparator
XC9 inp inn th5 th9 st phi2 comp9 sp9 vdd vss ankora_flash_comparator
XC10 inp inn th4 th10 st phi2 comp10 sp10 vdd vss ankora_flash_comparator
XC11 inp inn th3 th11 st phi2 comp11 sp11 vdd vss ankora_flash_comparator
XC12 inp inn th2 th12 st phi2 comp12 sp12 vdd vss ankora_flash_comparator
XC13 inp inn th1 th13 st phi2 comp13 sp13 vdd vss ankora_flash_comparator
XC14 inp inn th0 th14 st phi2 comp14 sp14 vdd vss ankora_flash_comparator

* Wire loads
XWIP inp vss cparasitic c=40f ; adder output across the 15 comparators, about 300 um
XWIN inn vss cparasitic c=40f
XWST st vss cparasitic c=40f ; strobe bus across the 15 comparators
XWSB sb vss cparasitic c=2f
XWLT ltop vss cparasitic c=10f ; ladder ends, about 80 um to the REFP and REFN lines
XWLB lbot vss cparasitic c=10f

.ends ankora_flash
