Ankora flash trip points from a slow differential ramp

.include circuits/ankora_flash.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.param tper=953.674n tedge=0.3n tgap=4n tstrobe=12n

* The ladder is cut for this adder attenuation, so the ideal thresholds at the
* flash input are (k - 7) LSB times alpha.
.param alpha=0.137 lsb=0.08

* Ramp of 15 LSB each way, 20 strobes per LSB
.param nper=20 ustart={-7.5*lsb*alpha} uend={7.5*lsb*alpha}
.param tstart={2*tper} tramp={15*nper*tper}
.csparam tper={tper} lsbc={lsb*alpha} tstart={tstart} tramp={tramp}

* Supplies and references through the pin impedance
Vdd vdd 0 {vdd}
Vrp refp_s 0 0.9
Rrp refp_s refp 100
Vrn refn_s 0 0.3
Rrn refn_s refn 100
Vpd pd_s 0 0
Rpd pd_s pd 1k

* Strobe as the clock generator makes it, high for the second part of phi2
Vstb strobe_s 0 PULSE(0 {vdd} {tper/2+tgap+tstrobe} {tedge} {tedge} {tper/2-tgap-tstrobe-2*tedge} {tper})
Rstb strobe_s strobe 100

* Ramp up then down at the adder's node impedance. The adder output floats on
* 1 pF per side during a decision; 20 kOhm lets each side recover between strobes.
Vcm vcm 0 0.6
Vup up_s vcm PWL(0 {ustart/2} {tstart} {ustart/2} {tstart+tramp} {uend/2} {tstart+2*tramp} {ustart/2})
Vun un_s vcm PWL(0 {-ustart/2} {tstart} {-ustart/2} {tstart+tramp} {-uend/2} {tstart+2*tramp} {-ustart/2})
Rup up_s inp 20k
Run un_s inn 20k
XCP1 inp vcm cap_cmim w=11.5u l=11.5u
XCP2 inp vcm cap_cmim w=11.5u l=11.5u
XCP3 inp vcm cap_cmim w=11.5u l=11.5u
XCP4 inp vcm cap_cmim w=11.5u l=11.5u
XCP5 inp vcm cap_cmim w=11.5u l=11.5u
XCN1 inn vcm cap_cmim w=11.5u l=11.5u
XCN2 inn vcm cap_cmim w=11.5u l=11.5u
XCN3 inn vcm cap_cmim w=11.5u l=11.5u
XCN4 inn vcm cap_cmim w=11.5u l=11.5u
XCN5 inn vcm cap_cmim w=11.5u l=11.5u

Xflash inp inn refp refn strobe c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 pd vdd 0 ankora_flash

* Logic inputs on every output
Cl0 c0 0 20f
Cl1 c1 0 20f
Cl2 c2 0 20f
Cl3 c3 0 20f
Cl4 c4 0 20f
Cl5 c5 0 20f
Cl6 c6 0 20f
Cl7 c7 0 20f
Cl8 c8 0 20f
Cl9 c9 0 20f
Cl10 c10 0 20f
Cl11 c11 0 20f
Cl12 c12 0 20f
Cl13 c13 0 20f
Cl14 c14 0 20f

* Regenerative nodes need the tight tolerances, otherwise a near-threshold decision
* is held metastable or rings under the integration method.
.options method=gear trtol=1 reltol=1e-4
.tran 1n {tstart+2*tramp} 0 50n

.control
set num_threads=1
save vdd strobe inp inn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
run

* Take the logic threshold from the supply actually applied
meas tran vdd_applied find v(vdd) at=1e-9
let half = vdd_applied/2
let x = v(inp) - v(inn)

* Find each output's edge on the way up and on the way down. The trip lies
* between the input held at the deciding strobe and the one before it.
let errors = vector(30)
let found = 0
let k = 0
while k < 15
  let edge = 0
  while edge < 2
    let tcross = -1
    if edge = 0
      let tfrom = tstart
      meas tran tcross when v(c$&k)=$&half rise=1 td=$&tfrom
    else
      let tfrom = tstart + tramp
      meas tran tcross when v(c$&k)=$&half fall=1 td=$&tfrom
    end
    if tcross > 0
      let cycle = floor(tcross/tper - 0.5)
      let tnow = cycle*tper + tper/2 + 10e-9
      let tbefore = tnow - tper
      meas tran xnow find x at=$&tnow
      meas tran xbefore find x at=$&tbefore
      let errors[2*k+edge] = (xnow + xbefore)/2/lsbc - (k - 7)
      let found = found + 1
    else
      echo "flash_dc: comp$&k has no trip on the way $&edge (0 up, 1 down)"
    end
    let edge = edge + 1
  end
  let k = k + 1
end

echo "trips_found = $&found"
if found < 30
  quit 1
end
let trip_error_lsb = vecmax(abs(errors))
let trip_offset_lsb = mean(errors)
echo "trip_error_lsb = $&trip_error_lsb"
echo "trip_offset_lsb = $&trip_offset_lsb"
quit
.endc

.end
