Ankora flash decisions about the bisected trip points

.include ../circuits/ankora_clkgen.spice
.include ../circuits/ankora_adder.spice
.include ../circuits/ankora_flash.spice
.include ankora_options.spice

.param vdd=1.2
.param tper=953.674n vcmv=0.6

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

* Input through 1 kOhm per side
* The control block sets both PWL point lists before each run.
Vup up_s 0 pwl(0 {vcmv} 1 {vcmv})
Vun un_s 0 pwl(0 {vcmv} 1 {vcmv})
Rup up_s inp 1k
Run un_s inn 1k

* Integrator outputs held at VCM
Rv1p vcm_s v1p 100
Rv1n vcm_s v1n 100
Rv2p vcm_s v2p 100
Rv2n vcm_s v2n 100

xclkgen clk en clk_buf phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b strobe capture vdd vss ankora_clkgen
xadder inp inn v1p v1n v2p v2n yp yn clk_buf phi1 phi1_b phi2 phi2_b vcm vdd vss ankora_adder
xflash yp yn refp refn vcm clk_buf phi1 phi1_b strobe c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 pd vdd vss ankora_flash
xguard xclkgen.s2 clk vdd ankora_strobe_guard vsup={vdd} ; step guard at the strobe (ankora_options.spice)

* Capture flip-flop inputs on every output
.include flash_loads.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Declare every vector before the first run, so that it outlives each run
let tper = 953.674e-9
let tedge = 1e-9
let lsb = 0.08
let vcmv = 0.6
let bisections = 8
let levels = 3
let pairs = 8
let pair = 0
let kk = vector(2)
let kk[0] = 7
let kk[1] = 14
let lo = vector(2)
let hi = vector(2)
let trip = vector(2)
let offset = 0
let caseref = vector(8)
let caseod = vector(8)
let ucase = vector(16)
let level = vector(3)
let pwlup = vector(10)
let pwlun = vector(10)
let uwarm = 7.5*lsb
let run = 0
let number = 0
let step = 0
let count = 0
let tstop = 0
let tmax = 0
let tend = 0
let tread = 0
let tchange = 0
let at = 0
let last = 0
let n = 0
let p = 0
let j = 0
let k = 0
let c = 0
let r = 0
let u = 0
let vc = 0
let vs = 0
let vnow = 0
let ok = 1

* Set the cases, in rows of one per comparator
* caseref 0 takes the overdrive about the bisected trip point, 1 about the nominal
* threshold. Every element is set, because vector(n) holds 0 to n - 1.
let caseod[0] = 0.05
let caseod[1] = -0.05
let caseod[2] = 0.25
let caseod[3] = -0.25
let caseod[4] = 0.3
let caseod[5] = -0.3
let caseod[6] = 1
let caseod[7] = -1
let caseref[0] = 0
let caseref[1] = 0
let caseref[2] = 0
let caseref[3] = 0
let caseref[4] = 1
let caseref[5] = 1
let caseref[6] = 1
let caseref[7] = 1

* Start each bisection at the nominal threshold plus and minus 1 LSB
let j = 0
while j < 2
  let lo[j] = (kk[j] - 8)*lsb
  let hi[j] = (kk[j] - 6)*lsb
  let j = j + 1
end

save v(strobe) v(capture) v(vdd) v(inp) v(inn) v(yp) v(yn) v(c7) v(c14) v(xflash.sp7) v(xflash.sp14) v(xflash.th0) v(xflash.th7) v(xflash.th14)

* Run the bisection steps, then the cases at the bench options and at the tight ones
* Every run is a fresh transient of three strobes from its own operating point, and
* the cases go two to a run. Resuming a stopped transient after altering the input,
* and one transient of all 16 cases at ff_1v32_0c, each stopped with "timestep too
* small" at a CLK falling edge after 9 to 14 strobes.
echo "flash_decide: bisection of comparators 7 and 14 in $&bisections runs, then the cases in pairs"
while (run < bisections + 2*pairs) & (ok = 1)

  * Set the input of each strobe
  * Strobe n + 1 rises just after CLK falls at (n + 1) tper and takes level n. The
  * warm-up strobe sits half an LSB above comparator 14's threshold, and a bisection
  * run holds comparator 14's input after its strobe.
  let level[0] = uwarm
  if run < bisections
    let count = 3
    let n = 1
    while n < levels
      let j = 1
      if n = 1
        let j = 0
      end
      let level[n] = (lo[j] + hi[j])/2
      let n = n + 1
    end
  else
    if run = bisections
      let trip = (lo + hi)/2
      let c = 0
      while c < 16
        let j = c - 2*floor(c/2)
        let r = floor(c/2)
        let ucase[c] = trip[j] + caseod[r]*lsb
        if caseref[r] = 1
          let ucase[c] = (kk[j] - 7 + caseod[r])*lsb
        end
        let c = c + 1
      end
      let j = 0
      while j < 2
        let k = kk[j]
        let u = trip[j]
        let offset = (u - (k - 7)*lsb)/lsb
        echo "flash_decide: comparator $&k trips at u $&u V, $&offset LSB from nominal"
        let j = j + 1
      end
    end
    let count = levels
    let pair = run - bisections - pairs*floor((run - bisections)/pairs)
    let level[1] = ucase[2*pair]
    let level[2] = ucase[2*pair + 1]
  end

  * Change the input in phi1, a quarter period before each strobe
  let pwlup[0] = 0
  let pwlup[1] = vcmv + level[0]/2
  let pwlun[0] = 0
  let pwlun[1] = vcmv - level[0]/2
  let n = 1
  while n < levels
    let p = 4*n - 2
    let tchange = (n + 0.75)*tper
    let pwlup[p] = tchange
    let pwlup[p + 1] = vcmv + level[n - 1]/2
    let pwlup[p + 2] = tchange + tedge
    let pwlup[p + 3] = vcmv + level[n]/2
    let pwlun[p] = tchange
    let pwlun[p + 1] = vcmv - level[n - 1]/2
    let pwlun[p + 2] = tchange + tedge
    let pwlun[p + 3] = vcmv - level[n]/2
    let n = n + 1
  end

  * Reload the circuit, then set the run's options and input
  * reset restores the deck's own options and sources, so the tight option and both
  * PWL lists must follow it. The maximum step is held to 20 ns, because with 100 ns
  * the run stopped with "timestep too small" (node vdd) at a CLK falling edge within
  * seven cycles at every corner.
  reset
  let tmax = 20e-9
  if run >= bisections + pairs
    option trtol=0.1
    let tmax = 2e-9
  end
  alter @vup[pwl] = pwlup
  alter @vun[pwl] = pwlun
  let tstop = (count + 0.6)*tper
  let step = run + 1
  let number = pair + 1
  if run < bisections
    echo "flash_decide: bisection step $&step of $&bisections at the bench options"
  else
    if run < bisections + pairs
      echo "flash_decide: case pair $&number of $&pairs at the bench options"
    else
      echo "flash_decide: case pair $&number of $&pairs at trtol 0.1 and a 2 ns maximum step"
    end
  end
  tran 1n $&tstop 0 $&tmax

  * Check that the run reached its end
  let last = length(time) - 1
  let tend = time[last]
  if tend < tstop - 1e-9
    echo "Error: flash_decide: run $&step stopped at $&tend s of $&tstop s"
    let ok = 0
  end

  * Read each comparator's decision late in its strobe and narrow its bracket
  * A strobe that leaves both outputs off their rails is counted as above the trip,
  * because its input can only lie at the trip point within the latch's resolution.
  if (ok = 1) & (run < bisections)
    let j = 0
    while j < 2
      let k = kk[j]
      let u = level[j + 1]
      let tread = (j + 2.4)*tper
      let at = floor(mean(time le tread)*length(time) + 0.5) - 1
      let vc = v(c$&k)[at]
      let vs = v(xflash.sp$&k)[at]
      let vnow = v(vdd)[at]
      if (vs > 0.9*vnow) & (vc < 0.1*vnow)
        let lo[j] = u
        echo "flash_decide: step $&step, comparator $&k, u $&u V, below"
      else
        let hi[j] = u
        if (vc > 0.9*vnow) & (vs < 0.1*vnow)
          echo "flash_decide: step $&step, comparator $&k, u $&u V, above"
        else
          echo "flash_decide: step $&step, comparator $&k, u $&u V, undecided, counted as above"
        end
      end
      let j = j + 1
    end
  end

  * Write the run's waveforms
  if ok = 1
    if run < bisections
      set name = "step$&step"
    else
      set name = "bench$&number"
      if run >= bisections + pairs
        set name = "tight$&number"
      end
    end
    wrdata decide_{$name}.dat v(strobe) v(capture) v(vdd) v(inp) v(inn) v(yp) v(yn) v(c7) v(c14) v(xflash.sp7) v(xflash.sp14) v(xflash.th0) v(xflash.th7) v(xflash.th14)
  end
  let run = run + 1
end
quit
.endc

.end
