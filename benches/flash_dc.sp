Ankora flash trip points from a slow input ramp through the adder

.include circuits/ankora_adder.spice
.include circuits/ankora_flash.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param tper=953.674n tedge=0.3n tgap=4n tstrobe=12n
.param vcmv=0.6 lsb=0.08

* Ramp of 16 LSB each way, 6 strobes per LSB (194 strobes in all)
* The ramp runs 1 LSB past the outer thresholds, so that a trip up to 0.8 LSB off
* is still found and measured.
.param nper=6 ustart={-8*lsb} uend={8*lsb}
.param tstart={2*tper} tramp={16*nper*tper}
.csparam tper={tper} lsb={lsb} tstart={tstart} tramp={tramp} nper={nper}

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

* Clock phases with real edges, phi1 high from the start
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

* Input ramp up then down, through 1 kOhm per side
Vup up_s 0 PWL(0 {vcmv+ustart/2} {tstart} {vcmv+ustart/2} {tstart+tramp} {vcmv+uend/2} {tstart+2*tramp} {vcmv+ustart/2})
Vun un_s 0 PWL(0 {vcmv-ustart/2} {tstart} {vcmv-ustart/2} {tstart+tramp} {vcmv-uend/2} {tstart+2*tramp} {vcmv-ustart/2})
Rup up_s inp 1k
Run un_s inn 1k

* Integrator outputs held at VCM
Rv1p vcm_s v1p 100
Rv1n vcm_s v1n 100
Rv2p vcm_s v2p 100
Rv2n vcm_s v2n 100

Xadder inp inn v1p v1n v2p v2n outp outn phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
Xflash outp outn refp refn vcm phi1 phi2 phi2_b strobe c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 pd vdd vss ankora_flash

* Capture flip-flop inputs on every output
.include flash_loads.spice

.include ankora_options.spice
.tran 1n {tstart+2*tramp} 0 50n

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14)
+ v(xflash.xc0.spare) v(xflash.xc1.spare) v(xflash.xc2.spare) v(xflash.xc3.spare) v(xflash.xc4.spare)
+ v(xflash.xc5.spare) v(xflash.xc6.spare) v(xflash.xc7.spare) v(xflash.xc8.spare) v(xflash.xc9.spare)
+ v(xflash.xc10.spare) v(xflash.xc11.spare) v(xflash.xc12.spare) v(xflash.xc13.spare) v(xflash.xc14.spare)
echo "flash_dc: ramp up and down over 16 LSB"
run

* Full-rail thresholds from the supply actually applied
meas tran vdd_applied find v(vdd) at=1n
let low = 0.1*vdd_applied
let high = 0.9*vdd_applied
let u = v(inp) - v(inn)

* Find each comparator's first decision above its threshold on the way up (comp
* rises) and its first below on the way down (the inverted other latch node falls).
* Each output rests at the opposite rail, so only a full-rail move counts. The trip
* lies between the inputs held at the deciding strobe and at the strobe before.
let errors = vector(30)
let found = 0
let n = 0
foreach output c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 xflash.xc0.spare xflash.xc1.spare xflash.xc2.spare xflash.xc3.spare xflash.xc4.spare xflash.xc5.spare xflash.xc6.spare xflash.xc7.spare xflash.xc8.spare xflash.xc9.spare xflash.xc10.spare xflash.xc11.spare xflash.xc12.spare xflash.xc13.spare xflash.xc14.spare
  let k = n - 15*floor(n/15)
  let edge = floor(n/15)
  let tfrom = tstart + edge*tramp
  let tcross = -1
  if edge = 0
    meas tran tcross when v($output)=$&high rise=1 td=$&tfrom
  else
    meas tran tcross when v($output)=$&low fall=1 td=$&tfrom
  end
  if tcross > tfrom
    let cycle = floor(tcross/tper - 0.5)
    let tnow = cycle*tper + tper/2 - 0.3e-9
    let tbefore = tnow - tper
    meas tran unow find u at=$&tnow
    meas tran ubefore find u at=$&tbefore
    let errors[2*k + edge] = (unow + ubefore)/2/lsb - (k - 7)
    let found = found + 1
  else
    echo "error: no trip found for comp$&k, edge $&edge"
  end
  let n = n + 1
end

* Trip errors are referred to the input u, which equals the comparator input over
* alpha. The largest counts half a strobe step more, the most that the midpoint
* between two strobes can be off.
echo "trips_found = $&found"
if found = 30
  let trip_error_lsb = vecmax(abs(errors)) + 0.5/nper
  let trip_offset_lsb = mean(errors)
  echo "trip_error_lsb = $&trip_error_lsb"
  echo "trip_offset_lsb = $&trip_offset_lsb"
  print errors
end
.endc

.end
