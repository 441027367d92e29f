* Ankora flash quantizer

.subckt ankora_flash_comparator inp inn refa refb strobe_b comp vdd vss

* Input devices with sources fixed at vdd, clocked at their drains
* 2.5 um2 each keeps the offset within budget. The short length gives four times the
* current of a 5/0.5 device of the same area and gate capacitance, which the decision
* needs at ss_1v08_0c, where the inputs sit 0.48 V below vdd.
XM1 dp inp vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 dp refa vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3 dq inn vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM4 dq refb vdd vdd sg13_lv_pmos w=10u l=0.25u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM5 sp strobe_b dp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 sq strobe_b dq vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Regenerative latch
XM7 outp outq sp vdd sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM8 outq outp sq vdd sg13_lv_pmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM9 outp outq vss vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 outq outp vss vss sg13_lv_nmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1 sp vss cap_cmim w=2.5u l=2.5u ; sets the integration, small enough for 3 ns at ss_1v08_0c
XC2 sq vss cap_cmim w=2.5u l=2.5u ; sets the integration, small enough for 3 ns at ss_1v08_0c

* Reset while strobe is low
XM11 outp strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 outq strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13 sp strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14 sq strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Outputs
* comp follows outq through two inverters, so it rests low and the load it drives
* never reaches the latch. The spare inverter on outp, loaded as the second comp
* inverter loads the first, keeps both latch nodes equal. A comp load left on one
* latch node alone shifted the thresholds by about 0.05 LSB at tt.
XI1 compb outq vdd vss sg13g2_inv_1
XI3 comp compb vdd vss sg13g2_inv_1
XI2 spare outp vdd vss sg13g2_inv_1
XCS spare vss cparasitic c=3f ; input of the second comp inverter

.ends ankora_flash_comparator

.subckt ankora_flash inp inn refp refn strobe comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14 pd vdd vss

* Strobe complement for all comparators
XMB1P sb1 strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1N sb1 strobe vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2P sb2 sb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2N sb2 sb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3P strobe_b sb2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 30 drain switches and 60 resets
XMB3N strobe_b sb2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 30 drain switches and 60 resets

* Ladder power-down switches
XMPD ltop pd refp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; few hundred ohms against the ladder
XMNDI pd_b pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDN pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMND lbot pd_b refn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; few hundred ohms against the ladder

* Threshold ladder
XRT0 ltop lt0 vss rppd w=0.5u l=48.3u b=0
XRT1 lt0 lt1 vss rppd w=0.5u l=48.3u b=0
XRT2 lt1 lt2 vss rppd w=0.5u l=48.3u b=0
XRT3 lt2 lad14 vss rppd w=0.5u l=48.3u b=0
XRM14 lad14 lad13 vss rppd w=0.5u l=3.88u b=0 ; taps 0.1376 x 40 mV apart, alpha midway between ss_1v08_0c and ff_1v32_0c
XRM13 lad13 lad12 vss rppd w=0.5u l=3.88u b=0
XRM12 lad12 lad11 vss rppd w=0.5u l=3.88u b=0
XRM11 lad11 lad10 vss rppd w=0.5u l=3.88u b=0
XRM10 lad10 lad9 vss rppd w=0.5u l=3.88u b=0
XRM9 lad9 lad8 vss rppd w=0.5u l=3.88u b=0
XRM8 lad8 lad7 vss rppd w=0.5u l=3.88u b=0
XRM7 lad7 lad6 vss rppd w=0.5u l=3.88u b=0
XRM6 lad6 lad5 vss rppd w=0.5u l=3.88u b=0
XRM5 lad5 lad4 vss rppd w=0.5u l=3.88u b=0
XRM4 lad4 lad3 vss rppd w=0.5u l=3.88u b=0
XRM3 lad3 lad2 vss rppd w=0.5u l=3.88u b=0
XRM2 lad2 lad1 vss rppd w=0.5u l=3.88u b=0
XRM1 lad1 lad0 vss rppd w=0.5u l=3.88u b=0
XRB0 lad0 lb0 vss rppd w=0.5u l=48.3u b=0
XRB1 lb0 lb1 vss rppd w=0.5u l=48.3u b=0
XRB2 lb1 lb2 vss rppd w=0.5u l=48.3u b=0
XRB3 lb2 lbot vss rppd w=0.5u l=48.3u b=0

* Tap decoupling
XCD0 lad0 vss cap_cmim w=5.6u l=5.6u ; the strobe kicks each tap as far as the adder output
XCD1 lad1 vss cap_cmim w=5.6u l=5.6u
XCD2 lad2 vss cap_cmim w=5.6u l=5.6u
XCD3 lad3 vss cap_cmim w=5.6u l=5.6u
XCD4 lad4 vss cap_cmim w=5.6u l=5.6u
XCD5 lad5 vss cap_cmim w=5.6u l=5.6u
XCD6 lad6 vss cap_cmim w=5.6u l=5.6u
XCD7 lad7 vss cap_cmim w=5.6u l=5.6u
XCD8 lad8 vss cap_cmim w=5.6u l=5.6u
XCD9 lad9 vss cap_cmim w=5.6u l=5.6u
XCD10 lad10 vss cap_cmim w=5.6u l=5.6u
XCD11 lad11 vss cap_cmim w=5.6u l=5.6u
XCD12 lad12 vss cap_cmim w=5.6u l=5.6u
XCD13 lad13 vss cap_cmim w=5.6u l=5.6u
XCD14 lad14 vss cap_cmim w=5.6u l=5.6u

* Supply decoupling
* The strobe draws about 1.7 pC from vdd, 0.5 pC of it in the first half nanosecond
* while the comparators charge sp and sq. 97 pF holds that first part to about 5 mV,
* and the supply carries the rest (2.6 mV step on a 1 Ohm supply at tt).
XCDD vdd vss cap_cmim w=70u l=70u m=12

* Comparators
XC0 inp inn lad14 lad0 strobe_b comp0 vdd vss ankora_flash_comparator
XC1 inp inn lad13 lad1 strobe_b comp1 vdd vss ankora_flash_comparator
XC2 inp inn lad12 lad2 strobe_b comp2 vdd vss ankora_flash_comparator
XC3 inp inn lad11 lad3 strobe_b comp3 vdd vss ankora_flash_comparator
XC4 inp inn lad10 lad4 strobe_b comp4 vdd vss ankora_flash_comparator
XC5 inp inn lad9 lad5 strobe_b comp5 vdd vss ankora_flash_comparator
XC6 inp inn lad8 lad6 strobe_b comp6 vdd vss ankora_flash_comparator
XC7 inp inn lad7 lad7 strobe_b comp7 vdd vss ankora_flash_comparator
XC8 inp inn lad6 lad8 strobe_b comp8 vdd vss ankora_flash_comparator
XC9 inp inn lad5 lad9 strobe_b comp9 vdd vss ankora_flash_comparator
XC10 inp inn lad4 lad10 strobe_b comp10 vdd vss ankora_flash_comparator
XC11 inp inn lad3 lad11 strobe_b comp11 vdd vss ankora_flash_comparator
XC12 inp inn lad2 lad12 strobe_b comp12 vdd vss ankora_flash_comparator
XC13 inp inn lad1 lad13 strobe_b comp13 vdd vss ankora_flash_comparator
XC14 inp inn lad0 lad14 strobe_b comp14 vdd vss ankora_flash_comparator

.ends ankora_flash
