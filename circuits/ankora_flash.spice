* Ankora flash quantizer

.subckt ankora_flash_comparator inp inn thp thn strobe_b comp spare vdd vss

* Input devices on one tail, the adder output and a threshold tap per side
* PMOS inputs with their gates near 0 V keep a full supply of gate drive, so a
* common-mode difference between the adder output and the taps moves the threshold
* by only about a tenth of itself at comparator 14.
XM1 dp inp s vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; 2.5 um2, 0.2 LSB of offset
XM2 dp thn s vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XM3 dq inn s vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XM4 dq thp s vdd sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMT s strobe_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Cross-coupled pair
XMP1 outp outn dp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 outn outp dq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reset to vss while the strobe is low
XMR1 outp strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 outn strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 dp strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4 dq strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Outputs
* Both latch nodes rest low, so comp and spare rest high and one of them falls.
* Each latch node carries one kit inverter, so the load is the same on both sides.
XI1 comp outp vdd vss sg13g2_inv_1
XI2 spare outn vdd vss sg13g2_inv_1

.ends ankora_flash_comparator

* Threshold tap, a scaled copy of one adder output node
* The top plate is reset with the adder's while CLK is high, and the bottom plate sits
* on its ladder node through phi1 and on VCM otherwise, so it leaves the ladder after
* the top plate has opened and takes the comparators' kicks from VCM. A tap carries
* two comparator gates against fifteen on an adder output, and every other capacitance
* is two fifteenths of the adder's, so the tap follows the adder's attenuation, its
* common mode and the strobe's kick at every corner.
.subckt ankora_flash_tap top lad vcm clk phi1 phi1_b vdd vss
XC top bot cap_cmim w=9.365u l=9.365u ; 131.6 fF, 2/15 of 1 pF less the ladder's 1.3 % wider step
XR top clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; kit minimum, the adder's 0.5 um scaled
XLN bot phi1 lad vss sg13_lv_nmos w=0.67u l=0.13u ng=1 as=0.228p ad=0.228p ps=2.02u pd=2.02u ; the adder's sampling switches scaled
XLP bot phi1_b lad vdd sg13_lv_pmos w=1.33u l=0.13u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u
XVN bot phi1_b vcm vss sg13_lv_nmos w=1.33u l=0.13u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u ; the adder's vcm switches scaled
XVP bot phi1 vcm vdd sg13_lv_pmos w=5.87u l=0.13u ng=1 as=1.996p ad=1.996p ps=12.42u pd=12.42u
XWB bot vss cparasitic c=2f
XWT top vss cparasitic c=6.67f ; 2/15 of the adder output's 50 fF of wire, across one comparator pair
.ends ankora_flash_tap

* Ladder unit
.subckt ankora_flash_unit a b vss
XR a b vss rppd w=0.5u l=6.2u b=0 ; about 3.2 kohm, 74 of them draw 2.5 uA
.ends ankora_flash_unit

.subckt ankora_flash inp inn refp refn vcm clk phi1 phi1_b strobe comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 pd vdd vss

* Active-low strobe for 15 tails and 60 resets
XSB1P sb strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB1N sb strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB2P sm sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB2N sm sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB3P st sm vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 30 um of tails and 30 um of resets, about 100 fF with the bus
XSB3N st sm vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Ladder power-down switches
XMPD ltop pd refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; few hundred ohms against the ladder
XMNDI pd_b pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDN pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND lbot pd_b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; few hundred ohms against the ladder

* Threshold ladder
* 74 equal units from REFP to REFN, 8.1 mV each, with the taps on the middle 15 nodes.
* A tap passes on 5 alpha of its step, so each comparator sees two taps moving apart by
* its threshold. Equal units keep the ratio exact at every corner.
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
XU73 w29 lbot vss ankora_flash_unit

* Threshold taps
XT0 th0 lad0 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT1 th1 lad1 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT2 th2 lad2 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT3 th3 lad3 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT4 th4 lad4 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT5 th5 lad5 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT6 th6 lad6 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT7 th7 lad7 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT8 th8 lad8 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT9 th9 lad9 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT10 th10 lad10 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT11 th11 lad11 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT12 th12 lad12 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT13 th13 lad13 vcm clk phi1 phi1_b vdd vss ankora_flash_tap
XT14 th14 lad14 vcm clk phi1 phi1_b vdd vss ankora_flash_tap

* Supply decoupling
* The strobe draws about 1 pC from vdd in the first half nanosecond, as the tails charge
* the comparators' internal nodes. 88 pF holds that to about 12 mV.
XCDD vdd vss cap_cmim w=70u l=70u m=12

* Comparators, placed in pairs k and 14 - k so that each tap runs across one pair
XC0 inp inn th14 th0 st comp0 sp0 vdd vss ankora_flash_comparator
XC1 inp inn th13 th1 st comp1 sp1 vdd vss ankora_flash_comparator
XC2 inp inn th12 th2 st comp2 sp2 vdd vss ankora_flash_comparator
XC3 inp inn th11 th3 st comp3 sp3 vdd vss ankora_flash_comparator
XC4 inp inn th10 th4 st comp4 sp4 vdd vss ankora_flash_comparator
XC5 inp inn th9 th5 st comp5 sp5 vdd vss ankora_flash_comparator
XC6 inp inn th8 th6 st comp6 sp6 vdd vss ankora_flash_comparator
XC7 inp inn th7 th7 st comp7 sp7 vdd vss ankora_flash_comparator
XC8 inp inn th6 th8 st comp8 sp8 vdd vss ankora_flash_comparator
XC9 inp inn th5 th9 st comp9 sp9 vdd vss ankora_flash_comparator
XC10 inp inn th4 th10 st comp10 sp10 vdd vss ankora_flash_comparator
XC11 inp inn th3 th11 st comp11 sp11 vdd vss ankora_flash_comparator
XC12 inp inn th2 th12 st comp12 sp12 vdd vss ankora_flash_comparator
XC13 inp inn th1 th13 st comp13 sp13 vdd vss ankora_flash_comparator
XC14 inp inn th0 th14 st comp14 sp14 vdd vss ankora_flash_comparator

* Wire loads
XWIP inp vss cparasitic c=40f ; adder output across the 15 comparators, about 300 um
XWIN inn vss cparasitic c=40f
XWST st vss cparasitic c=40f ; strobe bus across the 15 comparators
XWLT ltop vss cparasitic c=10f ; ladder ends to the REFP and REFN lines, about 80 um
XWLB lbot vss cparasitic c=10f
* Decisions to the control logic, about 100 um each
XWC0 comp0 vss cparasitic c=12f
XWC1 comp1 vss cparasitic c=12f
XWC2 comp2 vss cparasitic c=12f
XWC3 comp3 vss cparasitic c=12f
XWC4 comp4 vss cparasitic c=12f
XWC5 comp5 vss cparasitic c=12f
XWC6 comp6 vss cparasitic c=12f
XWC7 comp7 vss cparasitic c=12f
XWC8 comp8 vss cparasitic c=12f
XWC9 comp9 vss cparasitic c=12f
XWC10 comp10 vss cparasitic c=12f
XWC11 comp11 vss cparasitic c=12f
XWC12 comp12 vss cparasitic c=12f
XWC13 comp13 vss cparasitic c=12f
XWC14 comp14 vss cparasitic c=12f

.ends ankora_flash
