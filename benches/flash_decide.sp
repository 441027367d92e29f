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

* Input through 1 kOhm per side, set from the control block between strobes
Vup up_s 0 dc {vcmv}
Vun un_s 0 dc {vcmv}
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

* Capture flip-flop inputs on every output
.include flash_loads.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Declare every vector before the first run, so that it outlives each run
let tper = 953.674e-9
let lsb = 0.08
let vcmv = 0.6
let bisections = 8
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
let nbench = 1 + 2*bisections + 16
let ntight = 1 + 16
let tbench = (nbench + 0.6)*tper
let ttight = (ntight + 0.6)*tper
let uwarm = 7.5*lsb
let n = 0
let j = 0
let k = 0
let c = 0
let r = 0
let u = 0
let up = 0
let un = 0
let tread = 0
let tset = 0
let last = 0
let tend = 0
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

* Hold the maximum step to 20 ns. With 100 ns the run stopped with "timestep too small"
* (node vdd) at a CLK falling edge within seven cycles at every corner.

* Warm up with one strobe half an LSB above comparator 14's threshold
* Strobe n rises just after CLK falls at n*tper. Each decision is read at
* tread, late in its strobe, and the next input is set at tset, in the next phi1.
save v(strobe) v(capture) v(vdd) v(inp) v(inn) v(yp) v(yn) v(c7) v(c14) v(xflash.sp7) v(xflash.sp14) v(xflash.th0) v(xflash.th7) v(xflash.th14)
let n = 1
let u = uwarm
let up = vcmv + u/2
let un = vcmv - u/2
alter vup dc = $&up
alter vun dc = $&un
let tread = (n + 0.4)*tper
stop when time = $&tread
echo "flash_decide: bisection of comparators 7 and 14, then the cases, at the bench options"
tran 1n $&tbench 0 20n
let tend = time[length(time) - 1]
if tend < tread - 1e-9
  echo "Error: flash_decide: the run at the bench options stopped at $&tend s"
  let ok = 0
end

* Bisect the two comparators in turn, one strobe each
* A strobe that leaves both outputs off their rails is counted as above the trip,
* because its input can only lie at the trip point within the latch's resolution.
while (n < nbench) & (ok = 1)
  if (n > 1) & (n < 2 + 2*bisections)
    let j = (n - 2) - 2*floor((n - 2)/2)
    let k = kk[j]
    let last = length(time) - 1
    let vc = v(c$&k)[last]
    let vs = v(xflash.sp$&k)[last]
    let vnow = v(vdd)[last]
    if (vs > 0.9*vnow) & (vc < 0.1*vnow)
      let lo[j] = u
      echo "flash_decide: strobe $&n, comparator $&k, u $&u V, below"
    else
      let hi[j] = u
      if (vc > 0.9*vnow) & (vs < 0.1*vnow)
        echo "flash_decide: strobe $&n, comparator $&k, u $&u V, above"
      else
        echo "flash_decide: strobe $&n, comparator $&k, u $&u V, undecided, counted as above"
      end
    end
  end

  * Run on to the next phi1
  let tset = (n + 0.75)*tper
  stop when time = $&tset
  resume
  let tend = time[length(time) - 1]
  if tend < tset - 1e-9
    echo "Error: flash_decide: the run at the bench options stopped at $&tend s"
    let ok = 0
    break
  end

  * Take the next strobe's input
  let n = n + 1
  if n < 2 + 2*bisections
    let j = (n - 2) - 2*floor((n - 2)/2)
    let u = (lo[j] + hi[j])/2
  else
    if n = 2 + 2*bisections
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
    let u = ucase[n - 2 - 2*bisections]
  end
  let up = vcmv + u/2
  let un = vcmv - u/2
  alter vup dc = $&up
  alter vun dc = $&un

  * Run on to the decision, or to the end after the last strobe
  let tread = tbench
  if n < nbench
    let tread = (n + 0.4)*tper
    stop when time = $&tread
  end
  resume
  let tend = time[length(time) - 1]
  if tend < tread - 1e-9
    echo "Error: flash_decide: the run at the bench options stopped at $&tend s"
    let ok = 0
    break
  end
end
wrdata decide_bench.dat v(strobe) v(capture) v(vdd) v(inp) v(inn) v(yp) v(yn) v(c7) v(c14) v(xflash.sp7) v(xflash.sp14) v(xflash.th0) v(xflash.th7) v(xflash.th14)

* Run the same cases at a tenfold tighter trtol and a tenth of the maximum step
* The option must follow reset, which restores the deck's own options.
if ok = 1
  delete all
  reset
  option trtol=0.1
  save v(strobe) v(capture) v(vdd) v(inp) v(inn) v(yp) v(yn) v(c7) v(c14) v(xflash.sp7) v(xflash.sp14) v(xflash.th0) v(xflash.th7) v(xflash.th14)
  let n = 1
  let u = uwarm
  let up = vcmv + u/2
  let un = vcmv - u/2
  alter vup dc = $&up
  alter vun dc = $&un
  let tset = (n + 0.75)*tper
  stop when time = $&tset
  echo "flash_decide: the cases at trtol 0.1 and a 2 ns maximum step"
  tran 1n $&ttight 0 2n
  let tend = time[length(time) - 1]
  if tend < tset - 1e-9
    echo "Error: flash_decide: the run at the tight options stopped at $&tend s"
    let ok = 0
  end
  while (n < ntight) & (ok = 1)
    let n = n + 1
    let u = ucase[n - 2]
    let up = vcmv + u/2
    let un = vcmv - u/2
    alter vup dc = $&up
    alter vun dc = $&un
    let tset = ttight
    if n < ntight
      let tset = (n + 0.75)*tper
      stop when time = $&tset
    end
    resume
    let tend = time[length(time) - 1]
    if tend < tset - 1e-9
      echo "Error: flash_decide: the run at the tight options stopped at $&tend s"
      let ok = 0
      break
    end
  end
  wrdata decide_tight.dat v(strobe) v(capture) v(vdd) v(inp) v(inn) v(yp) v(yn) v(c7) v(c14) v(xflash.sp7) v(xflash.sp14) v(xflash.th0) v(xflash.th7) v(xflash.th14)
end
quit
.endc

.end
