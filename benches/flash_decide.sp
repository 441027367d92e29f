Ankora flash decisions near a threshold with the real strobe chain, ladder and adder

.include ../circuits/ankora_clkgen.spice
.include ../circuits/ankora_adder.spice
.include ../circuits/ankora_flash.spice
.include ankora_options.spice

.param vdd=1.2
.param tper=953.674n vcmv=0.6

* Differential input u of each strobe, in volts. The calibration run strobes u1 to u4,
* a pair about comparator 7's threshold and a pair about comparator 14's; the control
* block then sets the twelve cases from them.
* Each comparator gets its own pair because the adder's gain is not linear at ss_1v08_0c
* (the comparator gate load changes with the input), so a gain taken across the whole
* range sets comparator 14's small overdrives with the wrong sign.
.param u1=0.08 u2=-0.08 u3=0.5 u4=0.62 u5=0 u6=0 u7=0 u8=0 u9=0 u10=0 u11=0 u12=0

* Supplies and references through the bench impedances
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vss vss 0 0
Vcm vcm_s 0 {vcmv}
Rcm vcm_s vcm 100
Vrp refp_s 0 0.9
Rrp refp_s refp 100
Vrn refn_s 0 0.3
Rrn refn_s refn 100
Vpd pd_s 0 0
Rpd pd_s pd 1k

* Clock through 50 Ohm with 1 ns edges, enable through 1 kOhm
* CLK starts high, so the comparators start in reset, and falls at every n*tper.
Vclk clk_s 0 PULSE({vdd} 0 {tper} 1n 1n {tper/2-1n} {tper})
Rclk clk_s clk 50
Ven en_s 0 {vdd}
Ren en_s en 1k

* Case i is set in phi1 before strobe i+1, through 1 kOhm per side
.param tr=10n
.param t1={1.5*tper} t2={2.5*tper} t3={3.5*tper} t4={4.5*tper} t5={5.5*tper} t6={6.5*tper}
.param t7={7.5*tper} t8={8.5*tper} t9={9.5*tper} t10={10.5*tper} t11={11.5*tper} t12={12.5*tper}
Vup up_s 0 PWL(0 {vcmv} {t1} {vcmv} {t1+tr} {vcmv+u1/2} {t2} {vcmv+u1/2} {t2+tr} {vcmv+u2/2}
+ {t3} {vcmv+u2/2} {t3+tr} {vcmv+u3/2} {t4} {vcmv+u3/2} {t4+tr} {vcmv+u4/2}
+ {t5} {vcmv+u4/2} {t5+tr} {vcmv+u5/2} {t6} {vcmv+u5/2} {t6+tr} {vcmv+u6/2}
+ {t7} {vcmv+u6/2} {t7+tr} {vcmv+u7/2} {t8} {vcmv+u7/2} {t8+tr} {vcmv+u8/2}
+ {t9} {vcmv+u8/2} {t9+tr} {vcmv+u9/2} {t10} {vcmv+u9/2} {t10+tr} {vcmv+u10/2}
+ {t11} {vcmv+u10/2} {t11+tr} {vcmv+u11/2} {t12} {vcmv+u11/2} {t12+tr} {vcmv+u12/2})
Vun un_s 0 PWL(0 {vcmv} {t1} {vcmv} {t1+tr} {vcmv-u1/2} {t2} {vcmv-u1/2} {t2+tr} {vcmv-u2/2}
+ {t3} {vcmv-u2/2} {t3+tr} {vcmv-u3/2} {t4} {vcmv-u3/2} {t4+tr} {vcmv-u4/2}
+ {t5} {vcmv-u4/2} {t5+tr} {vcmv-u5/2} {t6} {vcmv-u5/2} {t6+tr} {vcmv-u6/2}
+ {t7} {vcmv-u6/2} {t7+tr} {vcmv-u7/2} {t8} {vcmv-u7/2} {t8+tr} {vcmv-u8/2}
+ {t9} {vcmv-u8/2} {t9+tr} {vcmv-u9/2} {t10} {vcmv-u9/2} {t10+tr} {vcmv-u10/2}
+ {t11} {vcmv-u10/2} {t11+tr} {vcmv-u11/2} {t12} {vcmv-u11/2} {t12+tr} {vcmv-u12/2})
Rup up_s inp 1k
Run un_s inn 1k

* Integrator outputs held at VCM
Rv1p vcm_s v1p 100
Rv1n vcm_s v1n 100
Rv2p vcm_s v2p 100
Rv2n vcm_s v2n 100

xclkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture vdd vss ankora_clkgen
xadder inp inn v1p v1n v2p v2n yp yn phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
xflash yp yn refp refn strobe c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 pd vdd vss ankora_flash

* Capture flip-flop inputs on every output
.include flash_loads.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_s) v(strobe) v(capture) v(c7) v(c14) v(xflash.xc7.spare) v(xflash.xc14.spare) v(yp) v(yn) v(xflash.lad0) v(xflash.lad7) v(xflash.lad14) v(vdd)

* Declare everything before the first run so that it outlives each run
let tper = 953.674e-9
let ok = 1
let half = 0
let tend = 0
let ts = 0
let tfrom = 0
let tpre = 0
let ya = 0
let l14 = 0
let l0 = 0
let ucal = vector(4)
let ycal = vector(4)
let lsbcal = vector(4)
let kcase = vector(12)
let odcase = vector(12)
let i = 0
let n = 0
let ip1 = 0
let ucase = 0

* Calibrate the adder gain and offset and the ladder LSB at the first four strobes
let ucal[0] = 0.08
let ucal[1] = -0.08
let ucal[2] = 0.5
let ucal[3] = 0.62
echo "flash_decide: calibration run"
tran 1n 5000n 0 100n
let tend = time[length(time) - 1]
if tend < 4.99e-6
  echo "flash_decide: error: the calibration run stopped at $&tend s"
  let ok = 0
end
let half = 0.5*v(vdd_s)[0]
let yd = v(yp) - v(yn)
let n = 0
while n < 4
  let ts = -1
  let tfrom = (n + 2)*tper - 5e-9
  meas tran ts when v(strobe)=$&half rise=1 td=$&tfrom
  let tpre = ts - 1e-9
  let ya = -99
  let l14 = -99
  let l0 = -99
  meas tran ya find yd at=$&tpre
  meas tran l14 find v(xflash.lad14) at=$&tpre
  meas tran l0 find v(xflash.lad0) at=$&tpre
  if (ts < 0) | (ya = -99) | (l14 = -99) | (l0 = -99)
    echo "flash_decide: error: calibration strobe $&n not measured"
    let ok = 0
  end
  let ycal[n] = ya
  let lsbcal[n] = (l14 - l0)/7
  let n = n + 1
end
let gain7 = (ycal[0] - ycal[1])/(ucal[0] - ucal[1])
let offset7 = ycal[0] - gain7*ucal[0]
let gain14 = (ycal[3] - ycal[2])/(ucal[3] - ucal[2])
let offset14 = ycal[2] - gain14*ucal[2]
let lsb_cal = mean(lsbcal)
echo "flash_decide: adder gain $&gain7 and offset $&offset7 V about comparator 7"
echo "flash_decide: adder gain $&gain14 and offset $&offset14 V about comparator 14"
echo "flash_decide: ladder LSB $&lsb_cal V"
if (gain7 < 0.05) | (gain14 < 0.05)
  echo "flash_decide: error: adder gain out of range"
  let ok = 0
end

* Set the cases, comparator k and overdrive od LSB about its ladder threshold
let kcase[0] = 7
let kcase[1] = 7
let kcase[2] = 7
let kcase[3] = 7
let kcase[4] = 7
let kcase[5] = 7
let kcase[6] = 14
let kcase[7] = 14
let kcase[8] = 14
let kcase[9] = 14
let kcase[10] = 14
let kcase[11] = 14
let odcase[0] = 0.05
let odcase[1] = -0.05
let odcase[2] = 0.25
let odcase[3] = -0.25
let odcase[4] = 1
let odcase[5] = -1
let odcase[6] = 0.05
let odcase[7] = -0.05
let odcase[8] = 0.25
let odcase[9] = -0.25
let odcase[10] = 1
let odcase[11] = -1
let i = 0
while i < 12
  if kcase[i] = 7
    let ucase = (odcase[i]*lsb_cal - offset7)/gain7
  else
    let ucase = ((kcase[i] - 7 + odcase[i])*lsb_cal - offset14)/gain14
  end
  let ip1 = i + 1
  alterparam u$&ip1 = $&ucase
  echo "flash_decide: case $&i, u = $&ucase V"
  let i = i + 1
end

* Run the cases at the bench options, then at a tenfold tighter trtol and maximum step
if ok = 1
  reset
  echo "flash_decide: cases at the bench options"
  tran 1n 12970n 0 100n
  wrdata decide_bench.dat v(strobe) v(capture) v(c7) v(c14) v(xflash.xc7.spare) v(xflash.xc14.spare) v(yp) v(yn) v(xflash.lad0) v(xflash.lad7) v(xflash.lad14) v(vdd)
  option trtol=0.1
  reset
  echo "flash_decide: cases at trtol 0.1 and a 10 ns maximum step"
  tran 1n 12970n 0 10n
  wrdata decide_tight.dat v(strobe) v(capture) v(c7) v(c14) v(xflash.xc7.spare) v(xflash.xc14.spare) v(yp) v(yn) v(xflash.lad0) v(xflash.lad7) v(xflash.lad14) v(vdd)
else
  echo "flash_decide: error: calibration failed, no cases run"
end
quit
.endc

.end
