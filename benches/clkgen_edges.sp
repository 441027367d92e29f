Ankora clock generator edges with the loads it drives

.include ankora_options.spice

.param fs=1.048576e6 period={1/fs} cycles=20 ramp=0.5u
.param t_sleep={(cycles + 0.25)*period} tstop={(cycles + 1.5)*period}

* Supply ramp, references and common mode through the pin impedances
vdd vdd_source 0 pwl(0 0 {ramp} {vdd})
rdd vdd_source vdd 1
vss vss 0 0
vrefp refp_source 0 0.9
rrefp refp_source refp 100
vrefn refn_source 0 0.3
rrefn refn_source refn 100
vcm vcm_source 0 0.6
rvcm vcm_source vcm 100

* Inputs held at VCM through 1 kOhm
vinp inp_source 0 0.6
rinp inp_source inp 1k
vinn inn_source 0 0.6
rinn inn_source inn 1k

* Audio clock with 1 ns edges through 50 Ohm, held low until the supply is up
vclk clk_source 0 pulse(0 {vdd} {period} 1n 1n {0.5*period - 1n} {period})
rclk clk_source clk 50

* EN rises once the supply is up and falls in phi1 of the last cycle
* With EN high during the supply ramp, the strobe rose with vdd and the comparators, their
* inputs exactly balanced, sat metastable through the ramp until the run stopped. The start
* with EN tied high belongs to bias_start.
ven en_source 0 pwl(0 0 {ramp + 0.1u} 0 {ramp + 0.1u + 1n} {vdd} {t_sleep} {vdd} {t_sleep + 1n} 0)
ren en_source en 1k

* Control logic outputs: running in audio mode, pd follows EN
vrst rst_source 0 0
rrst rst_source rst 1k
vpd pd_source 0 pwl(0 0 {t_sleep} 0 {t_sleep + 1n} {vdd})
rpd pd_source pd 1k
vbr br_source 0 {vdd}
rbr br_source br 1k

* DWA select alternates between 8 and 7 elements up, changing after CLK rises
vselh sel_high_source 0 {vdd}
rselh sel_high_source sel_high 1k
vsell sel_low_source 0 0
rsell sel_low_source sel_low 1k
vselt sel_toggle_source 0 pulse(0 {vdd} {period + 5n} 1n 1n {period - 1n} {2*period})
rselt sel_toggle_source sel_toggle 1k

* Macro blocks as wired at the top level, control logic inputs left open
xbias en vcm ib1 ib2 vcmfb1 vcmfb2 vcmi ready vdd vss ankora_bias
xclkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture vdd vss ankora_clkgen
* The guard's window sits on the nominal supply here, because the supply ramp ends before EN
* rises. A window on the ramping node moved the rounding and stopped the run at ff, 1.32 V, 0 C.
vguard guard_supply 0 {vdd}
xguard xclkgen.s2 clk guard_supply ankora_strobe_guard vsup={vdd} ; step guard at the strobe (ankora_options.spice)
xdac inp inn refp refn vcmi topp topn sel_high sel_high sel_high sel_high sel_high sel_high sel_high sel_toggle
+ sel_low sel_low sel_low sel_low sel_low sel_low sel_low phi1 phi1e phi2d vdd vss ankora_dac
xint1 topp topn sum1p sum1n v1p v1n vcmi vcm phi2 rst vdd vss ankora_int1
xota1 sum1p sum1n v1n v1p br br br phi1 phi1_b phi2 phi2_b rst vcm vcmfb1 ib1 pd vdd vss ankora_ota1
xint2 v1p v1n sum2p sum2n v2p v2n vcmi vcm phi1 phi1e phi2 rst vdd vss ankora_int2
xota2 sum2p sum2n v2n v2p phi1 phi1_b phi2 phi2_b rst vcm vcmfb2 ib2 pd vdd vss ankora_ota2
xadder inp inn v1p v1n v2p v2n yp yn clk_buf phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
xflash yp yn refp refn vcm clk_buf phi1 phi1_b strobe comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 comp14
+ pd vdd vss ankora_flash

* Clock pins of the control logic's flip-flops, whose routes the clock generator carries
xccapture capture vss cparasitic c=42f ; 15 flip-flop clock pins of 2.8 fF
xcclk clk_buf vss cparasitic c=39f ; 14 flip-flop clock pins of 2.8 fF

.tran 1n {tstop} 0 20n uic

.control
set num_threads=1
save clk vdd_source clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture
run

* Thresholds and measurement windows from the sources
let failures = 0
let supply = v(vdd_source)[length(time) - 1]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
let clock = @vclk[pulse]
let period = clock[6]
let enable = @ven[pwl]
let t_sleep = enable[6]
let last = floor(t_sleep/period)
let simulated_cycles = time[length(time) - 1]/period

* Edge times in the last three cycles before sleep
let nonoverlap_ns = 1e9
let strobe_ns = -1e9
let capture_ns = -1e9
let select_ns = 1e9
let phi2d_ns = -1e9
let window_ns = 1e9
let cycle = last - 3
while cycle < last
  let t_fall = (cycle + 0.5)*period - 5e-9
  let t_rise = (cycle + 1)*period - 5e-9
  foreach edge clk_fall phi1_fall phi2_rise strobe_rise capture_rise phi2d_rise clk_rise phi2_fall phi1_rise phi1e_rise
    let $edge = -1
  end
  meas tran clk_fall when v(clk)=$&half fall=1 td=$&t_fall
  meas tran phi1_fall when v(phi1)=$&half fall=1 td=$&t_fall
  meas tran phi2_rise when v(phi2)=$&half rise=1 td=$&t_fall
  meas tran strobe_rise when v(strobe)=$&half rise=1 td=$&t_fall
  meas tran capture_rise when v(capture)=$&half rise=1 td=$&t_fall
  meas tran phi2d_rise when v(phi2d)=$&half rise=1 td=$&t_fall
  meas tran clk_rise when v(clk)=$&half rise=1 td=$&t_rise
  meas tran phi2_fall when v(phi2)=$&half fall=1 td=$&t_rise
  meas tran phi1_rise when v(phi1)=$&half rise=1 td=$&t_rise
  meas tran phi1e_rise when v(phi1e)=$&half rise=1 td=$&t_rise
  foreach edge clk_fall phi1_fall phi2_rise strobe_rise capture_rise phi2d_rise clk_rise phi2_fall phi1_rise phi1e_rise
    if $edge < 0
      echo "clkgen_edges: no $edge edge in cycle $&cycle"
      let failures = failures + 1
    end
  end
  let value = 1e9*(phi2_rise - phi1_fall)
  if value < nonoverlap_ns
    let nonoverlap_ns = value
  end
  let value = 1e9*(phi1_rise - phi2_fall)
  if value < nonoverlap_ns
    let nonoverlap_ns = value
  end
  let value = 1e9*(phi1e_rise - phi2_fall)
  if value < nonoverlap_ns
    let nonoverlap_ns = value
  end
  let value = 1e9*(strobe_rise - clk_fall)
  if value > strobe_ns
    let strobe_ns = value
  end
  let value = 1e9*(capture_rise - clk_fall)
  if value > capture_ns
    let capture_ns = value
  end
  let value = 1e9*(phi2d_rise - capture_rise)
  if value < select_ns
    let select_ns = value
  end
  let value = 1e9*(phi2d_rise - clk_fall)
  if value > phi2d_ns
    let phi2d_ns = value
  end
  let value = 1e9*(phi2_fall - phi2d_rise)
  if value < window_ns
    let window_ns = value
  end
  let cycle = cycle + 1
end

* Slowest 10 to 90 % transition of any output in the last cycle
let slowest_edge_ns = -1
let t_edge = (last - 0.75)*period
foreach node clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time trig v($node) val=$&low rise=1 td=$&t_edge targ v($node) val=$&high rise=1 td=$&t_edge
  meas tran fall_time trig v($node) val=$&high fall=1 td=$&t_edge targ v($node) val=$&low fall=1 td=$&t_edge
  if rise_time < 0
    echo "clkgen_edges: no rising edge on $node"
    let failures = failures + 1
  end
  if fall_time < 0
    echo "clkgen_edges: no falling edge on $node"
    let failures = failures + 1
  end
  if 1e9*rise_time > slowest_edge_ns
    let slowest_edge_ns = 1e9*rise_time
  end
  if 1e9*fall_time > slowest_edge_ns
    let slowest_edge_ns = 1e9*fall_time
  end
end

* Every phase, strobe, capture and phi2d held low while EN is low
let t_held = t_sleep + 20e-9
let t_end = time[length(time) - 1]
foreach node phi1 phi1e phi2 phi2d strobe capture
  let peak = -1e9
  meas tran peak max v($node) from=$&t_held to=$&t_end
  if peak < -1e8
    echo "clkgen_edges: $node not measured in sleep"
    let failures = failures + 1
  end
  if peak > low
    echo "clkgen_edges: $node reaches $&peak V with EN low"
    let failures = failures + 1
  end
end

* Simulator cost, read back from its own report
rusage all > clkgen_rusage.txt
let timepoints = -1
let cpu = -1
shell sed -n -e 1i*rusage -e 1i.control -e /^Transient.analysis.time/a.endc -e /^Transient.analysis.time/s/time/cpu/ -e s/^Transient.analysis/let/p -e s/^Accepted/let/p clkgen_rusage.txt | tee clkgen_rusage.cmd | sort -o /dev/null
source clkgen_rusage.cmd
if timepoints < 0
  echo "clkgen_edges: no accepted time points in the simulator report"
  let failures = failures + 1
end
if cpu < 0
  echo "clkgen_edges: no analysis time in the simulator report"
  let failures = failures + 1
end
let timepoints_per_cycle = timepoints/simulated_cycles
let cpu_s_per_cycle = cpu/simulated_cycles

if failures > 0
  echo "clkgen_edges: $&failures measurements failed"
  quit 1
end
print nonoverlap_ns strobe_ns capture_ns select_ns phi2d_ns window_ns slowest_edge_ns timepoints_per_cycle cpu_s_per_cycle
.endc

.end
