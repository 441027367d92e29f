Ankora model, first-integrator steps of 2 and 6 LSB
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/ankora_options.spice
.param audio=1 fs={262144 + 786432*audio} period={1/fs}
.param ibias=0.5u ibranch=0.95u
.param window={audio*420n + (1-audio)*(0.5*period - 40n)} gap=4.5n edge=0.3n

* Supplies, references and a +40 mV differential input (half an LSB)
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_source 0 0.9
rrefp refp_source refp 100
vrefn refn_source 0 0.3
rrefn refn_source refn 100
vcm vcm_source 0 0.6
rvcm vcm_source vcm 100
vvcmi vcmi_source 0 0.3
rvcmi vcmi_source vcmi 100
vinp inp_source 0 0.62
rinp inp_source inp 1k
vinn inn_source 0 0.58
rinn inn_source inn 1k

* Bias in place of the bias generator: the OTA1 sink and the CMFB preset from a copy of one pull-up
ibias ib1 0 {ibias}
vrep rep_supply 0 {vdd}
xmrep vcmfb1 vcmfb1 rep_supply rep_supply sg13_lv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
irep vcmfb1 0 {ibranch}

* Phases from sources, each cycle starting in phi1
* phi2d rises so that the integration window is the 420 ns that the clock generator must
* at least give in audio mode, and 40 ns after CLK falls, the latest it may, in EMG mode.
vphi1 phi1 0 pulse({vdd} 0 {0.5*period - 1n} {edge} {edge} {0.5*period + gap - edge} {period})
vphi1b phi1_b 0 pulse(0 {vdd} {0.5*period - 1n} {edge} {edge} {0.5*period + gap - edge} {period})
vphi1e phi1e 0 pulse({vdd} 0 {0.5*period - 2n} {edge} {edge} {0.5*period + gap + 1n - edge} {period})
vphi2 phi2 0 pulse(0 {vdd} {0.5*period + gap} {edge} {edge} {0.5*period - gap - edge} {period})
vphi2b phi2_b 0 pulse({vdd} 0 {0.5*period + gap} {edge} {edge} {0.5*period - gap - edge} {period})
vphi2d phi2d 0 pulse(0 {vdd} {period - window - edge} {edge} {edge} {window} {period})

* Mode and reset
* The reset holds for the first cycle and lets go a quarter period into the second.
vpd pd 0 0
vbr br_source 0 {audio*vdd}
rbr br_source br 1k
vrst rst_source 0 pwl(0 {vdd} {1.25*period} {vdd} {1.25*period + 1n} 0)
rrst rst_source rst 1k

* Codes per cycle, changed a quarter period into phi1
* With u = +0.5 LSB, code 8 leaves v1 where it is, 10 and 6 step it by -2 and +2 LSB,
* 14 and 2 by -6 and +6 LSB. Cycles 0 and 1 hold code 8, then 10 6 14 2 follow.
* Units 0 to 1 stay on, 2 to 5 follow codes 6 and up, 6 to 7 codes 8 and up, 8 to 9
* codes 10 and up, 10 to 13 code 14.
.param t2={2.25*period} t3={3.25*period} t4={4.25*period} t5={5.25*period}
vsel_a sel_a 0 {vdd}
vsel_b sel_b 0 pwl(0 {vdd} {t5} {vdd} {t5 + 1n} 0)
vsel_c sel_c 0 pwl(0 {vdd} {t3} {vdd} {t3 + 1n} 0 {t4} 0 {t4 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0)
vsel_d sel_d 0 pwl(0 0 {t2} 0 {t2 + 1n} {vdd} {t3} {vdd} {t3 + 1n} 0 {t4} 0 {t4 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0)
vsel_e sel_e 0 pwl(0 0 {t4} 0 {t4 + 1n} {vdd} {t5} {vdd} {t5 + 1n} 0)
rsel0 sel_a sel0 1k
rsel1 sel_a sel1 1k
rsel2 sel_b sel2 1k
rsel3 sel_b sel3 1k
rsel4 sel_b sel4 1k
rsel5 sel_b sel5 1k
rsel6 sel_c sel6 1k
rsel7 sel_c sel7 1k
rsel8 sel_d sel8 1k
rsel9 sel_d sel9 1k
rsel10 sel_e sel10 1k
rsel11 sel_e sel11 1k
rsel12 sel_e sel12 1k
rsel13 sel_e sel13 1k
rsel14 sel_off sel14 1k
vsel_off sel_off 0 0

* First integrator with its DAC and amplifier
xdac inp inn refp refn vcmi topp topn sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 phi1 phi1e phi2d vdd vss ankora_dac
xint1 topp topn sum1p sum1n v1p v1n vcmi vcm phi2 rst vdd vss ankora_int1
xota1 sum1p sum1n v1n v1p br br br phi1 phi1_b phi2 phi2_b rst vcm vcmfb1 ib1 pd vdd vss ankora_ota1

.tran 1n {6.505*period} 0 {period/100}

.control
set num_threads=1
save v(v1p) v(v1n) v(phi1) v(phi2) v(phi2d)
run
let v1 = v(v1p) - v(v1n)
let phi1 = v(phi1)
let phi2 = v(phi2)
let phi2d = v(phi2d)
set wr_singlescale
set wr_vecnames
wrdata int1_step.dat v1 phi1 phi2 phi2d
.endc
.end
