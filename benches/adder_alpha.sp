Ankora adder attenuation with the flash as load

.include circuits/ankora_adder.spice
.include circuits/ankora_flash.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param tper=953.674n tedge=0.3n tgap=4n tstrobe=12n
.param vcmv=0.6

* Differential test cases in volts (u, v1, v2)
.param u0=0.2    a0=0      b0=0
.param u1=-0.2   a1=0      b1=0
.param u2=0      a2=0.035  b2=0
.param u3=0      a3=-0.035 b3=0
.param u4=0      a4=0      b4=0.03
.param u5=0      a5=0      b5=-0.03
.param u6=-0.26  a6=0.02   b6=-0.038
.param u7=0.15   a7=-0.025 b7=0.04
.param u8=0.03   a8=-0.04  b8=0.015

* Supplies and references through the pin impedance
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm_s 0 {vcmv}
Rcm vcm_s vcm 100
Vrp refp_s 0 0.9
Rrp refp_s refp 100
Vrn refn_s 0 0.3
Rrn refn_s refn 100
Vpd pd_s 0 0
Rpd pd_s pd 1k

* Clock and phases with real edges, CLK falling 1 ns ahead of phi1
Vphi1 phi1_s 0 PULSE({vdd} 0 {tper/2-tedge} {tedge} {tedge} {tper/2+tgap-tedge} {tper})
Vphi1b phi1b_s 0 PULSE(0 {vdd} {tper/2-tedge} {tedge} {tedge} {tper/2+tgap-tedge} {tper})
Vphi2 phi2_s 0 PULSE(0 {vdd} {tper/2+tgap} {tedge} {tedge} {tper/2-tgap-2*tedge} {tper})
Vphi2b phi2b_s 0 PULSE({vdd} 0 {tper/2+tgap} {tedge} {tedge} {tper/2-tgap-2*tedge} {tper})
Vstb strobe_s 0 PULSE(0 {vdd} {tper/2+tgap+tstrobe} {tedge} {tedge} {tper/2-tgap-tstrobe-2*tedge} {tper})
Rphi1 phi1_s phi1 100
Rphi1b phi1b_s phi1_b 100
Rphi2 phi2_s phi2 100
Rphi2b phi2b_s phi2_b 100
Rstb strobe_s strobe 100
Vclk clk_s 0 PULSE({vdd} 0 {tper/2-tedge-1n} {tedge} {tedge} {tper/2+1n-tedge} {tper})
Rclk clk_s clk 100

* Case waveforms, each held for two cycles and changed late in phi2
.param tc1={2*tper-200n} tc2={4*tper-200n} tc3={6*tper-200n} tc4={8*tper-200n} tc5={10*tper-200n}
.param tc6={12*tper-200n} tc7={14*tper-200n} tc8={16*tper-200n} tr=10n
Vup up_s 0 PWL(0 {vcmv+u0/2} {tc1} {vcmv+u0/2} {tc1+tr} {vcmv+u1/2} {tc2} {vcmv+u1/2} {tc2+tr} {vcmv+u2/2}
+ {tc3} {vcmv+u2/2} {tc3+tr} {vcmv+u3/2} {tc4} {vcmv+u3/2} {tc4+tr} {vcmv+u4/2} {tc5} {vcmv+u4/2} {tc5+tr} {vcmv+u5/2}
+ {tc6} {vcmv+u5/2} {tc6+tr} {vcmv+u6/2} {tc7} {vcmv+u6/2} {tc7+tr} {vcmv+u7/2} {tc8} {vcmv+u7/2} {tc8+tr} {vcmv+u8/2})
Vun un_s 0 PWL(0 {vcmv-u0/2} {tc1} {vcmv-u0/2} {tc1+tr} {vcmv-u1/2} {tc2} {vcmv-u1/2} {tc2+tr} {vcmv-u2/2}
+ {tc3} {vcmv-u2/2} {tc3+tr} {vcmv-u3/2} {tc4} {vcmv-u3/2} {tc4+tr} {vcmv-u4/2} {tc5} {vcmv-u4/2} {tc5+tr} {vcmv-u5/2}
+ {tc6} {vcmv-u5/2} {tc6+tr} {vcmv-u6/2} {tc7} {vcmv-u6/2} {tc7+tr} {vcmv-u7/2} {tc8} {vcmv-u7/2} {tc8+tr} {vcmv-u8/2})
Va1p a1p_s 0 PWL(0 {vcmv+a0/2} {tc1} {vcmv+a0/2} {tc1+tr} {vcmv+a1/2} {tc2} {vcmv+a1/2} {tc2+tr} {vcmv+a2/2}
+ {tc3} {vcmv+a2/2} {tc3+tr} {vcmv+a3/2} {tc4} {vcmv+a3/2} {tc4+tr} {vcmv+a4/2} {tc5} {vcmv+a4/2} {tc5+tr} {vcmv+a5/2}
+ {tc6} {vcmv+a5/2} {tc6+tr} {vcmv+a6/2} {tc7} {vcmv+a6/2} {tc7+tr} {vcmv+a7/2} {tc8} {vcmv+a7/2} {tc8+tr} {vcmv+a8/2})
Va1n a1n_s 0 PWL(0 {vcmv-a0/2} {tc1} {vcmv-a0/2} {tc1+tr} {vcmv-a1/2} {tc2} {vcmv-a1/2} {tc2+tr} {vcmv-a2/2}
+ {tc3} {vcmv-a2/2} {tc3+tr} {vcmv-a3/2} {tc4} {vcmv-a3/2} {tc4+tr} {vcmv-a4/2} {tc5} {vcmv-a4/2} {tc5+tr} {vcmv-a5/2}
+ {tc6} {vcmv-a5/2} {tc6+tr} {vcmv-a6/2} {tc7} {vcmv-a6/2} {tc7+tr} {vcmv-a7/2} {tc8} {vcmv-a7/2} {tc8+tr} {vcmv-a8/2})
Va2p a2p_s 0 PWL(0 {vcmv+b0/2} {tc1} {vcmv+b0/2} {tc1+tr} {vcmv+b1/2} {tc2} {vcmv+b1/2} {tc2+tr} {vcmv+b2/2}
+ {tc3} {vcmv+b2/2} {tc3+tr} {vcmv+b3/2} {tc4} {vcmv+b3/2} {tc4+tr} {vcmv+b4/2} {tc5} {vcmv+b4/2} {tc5+tr} {vcmv+b5/2}
+ {tc6} {vcmv+b5/2} {tc6+tr} {vcmv+b6/2} {tc7} {vcmv+b6/2} {tc7+tr} {vcmv+b7/2} {tc8} {vcmv+b7/2} {tc8+tr} {vcmv+b8/2})
Va2n a2n_s 0 PWL(0 {vcmv-b0/2} {tc1} {vcmv-b0/2} {tc1+tr} {vcmv-b1/2} {tc2} {vcmv-b1/2} {tc2+tr} {vcmv-b2/2}
+ {tc3} {vcmv-b2/2} {tc3+tr} {vcmv-b3/2} {tc4} {vcmv-b3/2} {tc4+tr} {vcmv-b4/2} {tc5} {vcmv-b4/2} {tc5+tr} {vcmv-b5/2}
+ {tc6} {vcmv-b5/2} {tc6+tr} {vcmv-b6/2} {tc7} {vcmv-b6/2} {tc7+tr} {vcmv-b7/2} {tc8} {vcmv-b7/2} {tc8+tr} {vcmv-b8/2})

* Input through 1 kOhm per side, integrator outputs through a low impedance
Rup up_s inp 1k
Run un_s inn 1k
Ra1p a1p_s v1p 100
Ra1n a1n_s v1n 100
Ra2p a2p_s v2p 100
Ra2n a2n_s v2n 100

Xadder inp inn v1p v1n v2p v2n outp outn clk phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
Xflash outp outn refp refn vcm clk phi1 phi1_b strobe c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 pd vdd vss ankora_flash

* Capture flip-flop inputs on every output
.include flash_loads.spice

.include ankora_options.spice
.tran 1n {18*tper} 0 50n

* Sample the adder output as strobe starts to rise, second cycle of each case
.meas tran y0 find par('v(outp)-v(outn)') at={2*tper-tper/2+tgap+tstrobe}
.meas tran y1 find par('v(outp)-v(outn)') at={4*tper-tper/2+tgap+tstrobe}
.meas tran y2 find par('v(outp)-v(outn)') at={6*tper-tper/2+tgap+tstrobe}
.meas tran y3 find par('v(outp)-v(outn)') at={8*tper-tper/2+tgap+tstrobe}
.meas tran y4 find par('v(outp)-v(outn)') at={10*tper-tper/2+tgap+tstrobe}
.meas tran y5 find par('v(outp)-v(outn)') at={12*tper-tper/2+tgap+tstrobe}
.meas tran y6 find par('v(outp)-v(outn)') at={14*tper-tper/2+tgap+tstrobe}
.meas tran y7 find par('v(outp)-v(outn)') at={16*tper-tper/2+tgap+tstrobe}
.meas tran y8 find par('v(outp)-v(outn)') at={18*tper-tper/2+tgap+tstrobe}


* Attenuation per input and for the mixed cases
.meas tran alpha_u param='(y0-y1)/(u0-u1)'
.meas tran weight_v1 param='(y2-y3)/(a2-a3)/alpha_u'
.meas tran weight_v2 param='(y4-y5)/(b4-b5)/alpha_u'
.meas tran alpha6 param='y6/(u6+2*a6+2*b6)'
.meas tran alpha7 param='y7/(u7+2*a7+2*b7)'
.meas tran alpha param='(alpha6+alpha7)/2'


.control
set num_threads=1
.endc

.end
