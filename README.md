# Ankora

Ankora is a second-order, feed-forward, switched-capacitor delta-sigma modulator hard macro for IHP SG13G2 at 1.2 V. It converts 16.384 kHz of audio at a 1.048576 MHz clock (OSR 32) and 2.048 kHz of EMG at 262.144 kHz (OSR 64) with a 4-bit flash quantizer, and it sleeps between bursts from one enable pin. The whole macro is hand-written SPICE on the kit's `sg13_lv` devices, with its control logic in synthesisable SystemVerilog.

The first integrator uses a programmable gain-enhanced current-mirror OTA. Its PMOS input pair has a fixed tail and is always on. Four output mirror branches per side are switched in per mode (one for EMG, four for audio), so the bandwidth and current follow the clock while the input-referred noise stays the same. A switched-capacitor CMFB holds the output common mode in every branch setting, and the OTA drives in both phases.

The quantizer is fifteen PMOS StrongARM latches. Each one weighs the passive adder's output pair against its own pair of threshold taps with a differential-difference input on one clocked tail. A tap is a scaled copy of one adder output node: its capacitor, wires and switches are each two fifteenths of the adder's, its top plate is reset with the adder's, and its bottom plate moves from a node of a 74-unit resistor ladder to VCM, as the adder's bottom plates move from their inputs. The taps therefore take the adder's attenuation, common mode and strobe kick at every corner, and each threshold sits at (k - 7) x 80 mV of the input whatever the adder's attenuation. The adder outputs and the taps are reset to 0 V while CLK is high, so the PMOS inputs have the whole supply as gate drive.

```
            +--------------------- u (feed-forward) ---------------------+
            |                                                            v
INP/INN --+-+-> [DAC 15 x Cu] -> [INT1: OTA1, Ci1] -v1-> [INT2: OTA2] -v2-> [ADDER] -> [FLASH x15] -> COMP[14:0]
               ^                                  \___________________/^                            |
               |                                    v1 ----------------+                            v
               +---- SEL[14:0] <------------------- [CTRL: capture, DWA, wake, mode] <----------------+
                                                         |          -> DOUT[3:0]
CLK -> [CLKGEN: phi1, phi1e, phi2, phi2d, strobe, capture]   EN, MODE -> [CTRL]   [BIAS: start-up, power-down, ready]
```

After CLK falls, the clock generator opens the sampling switches, starts phi2, fires the comparators once the adder has redistributed its charge, and then raises capture, on which the control logic stores the fifteen decisions in flip-flops. SEL follows combinationally from the stored code and the DWA pointer, which moves on CLK rising, and the DAC's own kit-cell drivers gate SEL with phi2d, so all sixty reference switches move together. Every delay in the clock generator is a chain of long-channel inverters that ends in a 0.5 um stage and a kit inverter, so every logic input sees an edge of a fraction of a nanosecond. Each phase gate also takes CLK, so a phase drops at once on the opposite clock edge and its chain recovers in the other half period. EN low holds every phase, the strobe, capture and phi2d low, and only the logic's clock buffer keeps running.

| Interval after CLK falls, audio | Budget | tt, 1.2 V, 27 C (schematic with wire loads, clkgen_edges) |
|---|---|---|
| Non-overlap, phi1 to phi2 and back | at least 3 ns | 4.48 ns |
| Strobe | | 8.93 ns |
| Capture of the decisions | at most 20 ns | 12.17 ns |
| Capture to phi2d, for the DWA select | at least 10 ns | 14.75 ns |
| phi2d rising | at most 40 ns | 26.93 ns |
| Integration window, phi2d to phi2 falling | at least 420 ns | 450.29 ns |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) |
| INP, INN | analog in | Input, common mode at VCM, 0 dBFS is 0.6 V differential peak |
| REFP, REFN | analog in | DAC references, 0.9 V and 0.3 V |
| VCM | analog in | Common-mode reference, 0.6 V |
| CLK | in | Sampling clock, 50 % duty; high is the sampling phase |
| EN | in | High to run, low to sleep |
| MODE | in | 1 audio, 0 EMG |
| DOUT[3:0] | out | Output code 0 to 15, sampled on CLK rising |

## Results

Every figure below is a schematic figure (no block is drawn yet), with every block's estimated wire loads, from `signoff sim signoff/ankora.toml BENCH --corner CORNER` on this landing's circuits, run at each of the four corners unless a row says otherwise. Transistor figures carry no device noise, since ngspice's devices are silent in transient, and the noise figures are estimates from `.noise`. The full `signoff run` of CI covers all four corners, and its open items are listed in `signoff/pending`.

| Row | Limit | Figure at tt, 1.2 V, 27 C | Over the corners | Run |
|---|---|---|---|---|
| First-OTA phase margin, audio / EMG | at least 60 deg | 64.31 / 86.57 deg | lowest 60.87 deg (audio, ss, 1.08 V, 0 C) | ota1_ac |
| First-OTA common-mode phase margin, audio / EMG | at least 45 deg | 90.57 / 91.37 deg | lowest 88.94 deg | ota1_ac |
| Second-OTA phase margin | at least 60 deg | 77.77 deg | lowest 76.19 deg (ff, 1.32 V, 0 C) | ota2_ac |
| Second-OTA common-mode phase margin | at least 45 deg | 88.20 deg | lowest 86.76 deg | ota2_ac |
| First-integrator settling error, 2 LSB steps | at most 0.1 % | 0.0636 % | 0.0363 % (ff, 1.32 V, 0 C) to 0.1500 % (ss, 1.08 V, 70 C), last CI run with the branch-replica presets; the earlier 0.1606 % there was v1's drift through the bench's 10 us held phase, which is there without a step, and the 0.1500 % has not been split into drift and settling again | int1_settle |
| Clock generator edges | see the timing table | met | met at all four corners | clkgen_edges |
| Power-down current, clock stopped | at most 200 nA | 55.8 nA | typical only | sleep |
| CMFB preset against the control voltage each OTA needs | at most 5 mV | 0.53 mV | at most 1.40 mV (ff, 1.32 V, 0 C) | cmfb_preset |
| Adder attenuation with the flash as load | 0.1615 to 0.1785 | 0.1707 | 0.1684 (ff, 1.32 V, 0 C) to 0.1725 (ss, 1.08 V, 70 C) | adder_alpha |
| Flash trip points, swept up and down at 8 strobes per LSB | at most 0.25 LSB with half a step, 30 trips | 0.188 LSB, 30 trips | 0.188 LSB, 30 trips at every corner | flash_dc |
| Comparator decisions about the bisected trip points | no wrong decision, at most 3 ns at 0.05 LSB | no wrong decision, 1.09 ns | no wrong decision at any corner; 2.08 ns (ss, 1.08 V, 0 C), 1.90 ns (ss, 1.08 V, 70 C), 0.69 ns (ff, 1.32 V, 0 C); with the strobe guard, signoff sim on this landing | flash_decide |
| OTA1 thermal noise in band, audio | budget 6.4e-10 V^2 | 133 % of budget (estimate) | up to 139 % (ff, 1.32 V, 0 C; last CI run) | ota1_noise |
| OTA1 flicker noise in band, audio | budget 0.3e-10 V^2 | 1721 % of budget (estimate) | up to 2260 % (ff, 1.32 V, 0 C; last CI run) | ota1_noise |
| Transistor SNDR, audio and EMG | 70 dB, 78 dB | not measured | | tran_audio, tran_emg |
| Total power, audio | at most 80 uW | not measured: the run stopped with "timestep too small" at 17.17 us, before its window (full configuration, logic as kit cells) | typical only | power |
| Wake-up and start-up | at most 50 us | wake 22.43 us (audio) and 28.15 us (EMG); start-up 27.66 us | wake 20.52 (ff, 1.32 V, 0 C, audio) to 31.97 us (ss, 1.08 V, 0 C, EMG); start-up at tt only | wake, bias_start (full configuration) |
| Loop after the wake, 32 cycles: replay error, held v1 and v2 peaks | at most 0.25, 1.2 and 0.75 LSB | 0.100 / 0.63 / 0.24 LSB (audio), 0.095 / 0.90 / 0.28 LSB (EMG) | at most 0.113 / 0.90 / 0.28 LSB over both modes and all corners | wake (full configuration) |
| Peak SNDR of the model, audio / EMG, 4 mismatch samples | at least 70 / 78 dB | 72.11 to 75.15 / 80.40 to 80.85 dB | audio 69.83 dB (ss, 1.08 V, 70 C, sample 4) to 75.54 dB, missed in 2 of 16 runs; EMG 78.43 dB (ss, 1.08 V, 70 C) to 81.04 dB, met in all 16 | model |
| Model against the transistors, held v1 peak | within 10 % | not built | | tran_audio |
| Control logic against its reference model, with the reset test | no failure, at least 1000 cycles | 0 failures in 3216 cycles | no corner (RTL in Icarus) | logic |
| Control logic setup and hold slack, routed, 5 % derate | at least 0 ns | 8.29 ns setup, 0.12 ns hold | worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners | flow |
| Control logic routing violations | none | 0 | | flow |
| COMP to SEL, capture edge to SEL settled | at most 15 ns | 6.71 ns at the slow Liberty corner | 2.82 ns at the fast corner | flow |

The model rows come from one `signoff sim` run of the model bench at the four corners with four fixed-seed mismatch samples each (schematic block runs). At each point the bench measures the DAC units and Ci1, OTA1's gain and its noise from `.noise` (an estimate, with kT/C from the measured units), the first integrator's settling on 2 and 6 LSB steps, and the adder's alpha, its weights and the fifteen trip points from a strobed run of the adder and the flash, and then runs the model over -12 to -1 dBFS on 16,384-cycle records in both modes (doc/model.rst). The audio row misses in sample 4 at both ss corners because the flash's trip points lie 1.6 to 4.2 LSB from their thresholds under the kit's mismatch models. With the thresholds set back to nominal, the same parameters give 77.9 to 80.2 dB in audio mode (Design notes, Comparator offset under mismatch).

The wake and start-up rows come from `signoff sim full/ankora.toml wake` and `bias_start` (schematic, the full configuration's 180- and 90-minute caps, this landing's circuits, run before the ready guard was added to the benches), because in CI each run reaches its 10-minute cap. All eight wake runs met every wake row. The wake bench drives a -6 dBFS tone whose peak falls 16 cycles after the expected reset release, and its post replays the first integrator on the run's own sampled input and DOUT for the 32 cycles after the release and compares it with the held v1. The replay error grows steadily, by about 0.003 LSB a cycle, which matches a gain of the input path about 0.1 % away from the ideal one, so a working loop reads about 0.1 LSB after 32 cycles, as expected. The start-up from a supply ramp with EN tied high was run at tt only.

A trip point of flash_dc reads as the midpoint of the two inputs held 1/16 LSB either side of its threshold, or 1/8 LSB further out, and the figure adds half a step, so 0.188 LSB means that every trip point lies within 3/16 LSB of its nominal threshold. At tt, comparators 0 and 1 read 1/8 LSB low and 10 to 14 read 1/8 LSB high, and the rest read on their thresholds, so the outer thresholds sit up to 2 % wider apart than nominal. flash_decide bisects the trip points of comparators 7 and 14 to about 0.01 LSB before it judges its cases about them.

The clock generator's edges over the corners (clkgen_edges, with every block's estimated wire loads, the flip-flops' clock pins and the bench's 1 Ohm supply, schematic) are:

| Figure | Budget | tt, 1.2 V, 27 C | ss, 1.08 V, 0 C | ss, 1.08 V, 70 C | ff, 1.32 V, 0 C |
|---|---|---|---|---|---|
| nonoverlap_ns | at least 3 | 4.48 | 5.45 | 6.42 | 3.43 |
| strobe_ns | | 8.93 | 11.17 | 12.93 | 6.79 |
| capture_ns | at most 20 | 12.17 | 15.25 | 17.74 | 9.22 |
| select_ns | at least 10 | 14.75 | 17.67 | 21.28 | 11.34 |
| phi2d_ns | at most 40 | 26.93 | 32.93 | 39.03 | 20.57 |
| window_ns | at least 420 | 450.29 | 444.41 | 438.30 | 456.56 |
| timepoints_per_cycle | | 546 | 547 | 527 | 583 |

These come from one `signoff sim` run of clkgen_edges at each corner. The wire loads moved every edge later by 0.1 to 1.3 ns, and the taps' switches on phi1 and the adder's wider VCM switches on phi2_b add about 0.1 ns more at the slow corners. The chains' delays spread by a factor of 1.85 from ff, 1.32 V, 0 C to ss, 1.08 V, 70 C, so the select time at ff (1.34 ns to spare) and phi2d at ss, 1.08 V, 70 C (0.97 ns to spare) are the two tight figures.

### Simulation cost

The whole-macro benches run at Gear integration with trtol=1 and ngspice's default sparse solver (benches/ankora_options.spice), because a looser truncation tolerance lets the integrator damp a latch's regeneration, and KLU doubled the Newton iterations per time point on this circuit. The budgets are 6 s of CPU per audio clock cycle and 8 s per EMG clock cycle.

The deck-printed cpu_s_per_cycle needs a whole record, which no run has reached yet. Runs of the tran_audio and tran_emg decks by hand without the cap (schematic, chain clock generator, on a machine running other simulations) give their cost from their own `rusage all`:

| Run (by hand, schematic) | Simulated | CPU per clock cycle | Accepted / rejected time points per cycle | Newton iterations per point |
|---|---|---|---|---|
| tran_audio, tt, 1.2 V, 27 C | 196.9 us, then "timestep too small" | 28 s | 538 / 227 | 5.5 |
| tran_audio, ss, 1.08 V, 70 C | 56.8 us, then "timestep too small" | 28 s | 505 / 201 | 5.6 |
| tran_emg, tt, 1.2 V, 27 C, EN at 0.5 us | 32 us | 34 s | 580 / 231 | 5.4 |

The whole-macro benches now print their cost per simulated clock cycle from ngspice's `rusage all`. The eight wake runs above took 2,917 to 3,708 Newton iterations and 586 to 819 accepted time points per clock cycle (16.7 to 24.9 s of CPU on this machine, with other simulations running), and bias_start at tt 3,165 iterations per cycle, against the budget of 1,300 per audio cycle and 1,500 per EMG cycle. The budget is not met.

Nearly every time point falls in the bursts that follow the clock, phase, strobe, capture and phi2d edges (Design notes, Simulation cost of the whole macro). At this cost a 256-cycle audio record with its wake needs about 2.5 hours and a 512-cycle EMG record about 5 hours. These two records therefore run only in the full sign-off (`make full`), and the shorter whole-macro benches (wake, bias_start, power) are capped at 10 minutes in CI, so their rows stay open.

The long runs still stop with "timestep too small" about 1 ns before a strobe, after 30 to 200 cycles. Two stops of flash_decide's circuit at tt were traced iteration by iteration. In each, a single step spans a switching cascade that ends in the latches' regeneration, the Newton iterates of the PSP devices (which have no voltage limiting) overflow, and ngspice retries every shorter step from the non-finite iterate. The benches now carry a strobe guard and step at most 20 ns (Design notes, Trials against the stops, and the strobe guard); with them flash_decide and the wake bench run through at the corners where they stopped, and no long record has been run with them yet. The first CI run with the guard showed three more stops at tt: at the bias generator's ready detector, whose Schmitt stage flipped inside one 20 ns step, during bias_start's supply ramp, and at the first strobe after EN in the power bench. The Schmitt stage now flips over about 0.1 us, the strobe guard follows the supply node, and a second guard holds the step short where the ready edge enters the inverters after it (Design notes, Stops at the ready detector and during the supply ramp). The tt run above also showed the loop losing its feedback after ten cycles of conversion through a fault in the logic model, which is mended (Design notes, DWA select in the logic model). No transistor-level SNDR has been measured yet.

The whole `.ci/run` on a clean clone of commit ca91889 with an empty HOME took 81 minutes of wall time on 8 cores, with other simulations running beside it (the sign-off's spec group 2,746 s, its faults 1,687 s, all four planted faults caught). It ended in SIGNOFF FAIL: 17 of 37 items passed, every whole-macro bench reached its 10-minute cap, and clkgen_edges stopped with "timestep too small" at 3.338 us at ff, 1.32 V, 0 C, where the strobe guard's window now followed the ramping supply node. clkgen_edges was then given a fixed node at the nominal supply for its guard, as before that change, and run again at that corner with `signoff sim` only; the whole CI was not run again on that commit. The specification aims at 30 minutes, and the model's fault, which reruns the model bench sixteen times two at a time, takes 28 minutes of it.

A record of 256 (audio) or 512 (EMG) cycles holds only four in-band bins, so its SNDR reading of an ideal loop spreads from about 7 dB below to 6 dB above the long-record value. The transistor rows show that the loop works, and the datasheet's SNDR will come from the model's long records.

## Using the project

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, Yosys with `read_slang`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts, Python 3 with numpy and pytest, and the `signoff` command, which is the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job, the typical audio transient, which prints its SNDR:

    make audio

It runs the tran_audio bench of the full sign-off configuration at tt. At the present simulation cost the 256-cycle record with its wake needs about 2.5 hours of CPU, within the bench's 300-minute cap, and the transient can stop with "timestep too small" just before a strobe (see Simulation cost).

Run the tests: the measurement tests, then `signoff run` on every configuration in `signoff/`, then the list of open items:

    make check

Run the full sign-off, every bench of CI and the long whole-modulator records (tran_audio and tran_emg) at every corner, in the background:

    nohup make full &

It runs `signoff run full/ankora.toml`, whose whole-modulator benches have minutes for their length, and then `tools/full_results.py` writes the commit, the date, the verdict and every figure at every corner into `full/results.md`, which is committed whatever the verdict. At the present cost a full run needs more than ten hours on 8 cores, and none has completed yet, so `full/results.md` does not exist. The full configuration shares the library, the block benches, the project's rows and the planted faults with CI's through `signoff/parts/ankora_common.toml`.

Other targets: `make gmid` sweeps the gm/ID tables into `build/gmid/`, and `make all` builds the logic netlists into `build/`. `make logic` runs the self-checking logic bench, which compares every output of the control logic with a reference model in its testbench at each check point of every cycle, and counts an unknown output as a failure. `make flow` takes the control logic through the stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2) in about three minutes. It runs the flow on flow/ankora_ctrl/config.mk and constraint.sdc in build/flow, then times the routed netlist with its extracted parasitics at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty files with a 5 % derate, and prints the worst setup and hold slack, the routing violations and the COMP to SEL delay at the slow corner. OpenROAD-flow-scripts is taken from `$FLOW_HOME` (default /opt/orfs/flow).

## Layout of the sources

| Folder | Contents |
|---|---|
| circuits | One SPICE subcircuit per block, `ankora.spice` holds only the wiring |
| rtl | Control logic (SystemVerilog) |
| flow | Configuration and constraints of the control logic's OpenROAD flow |
| benches | ngspice testbenches, one per figure of the specification, and the logic testbench (benches/logic) |
| ankora | Measurement code used by the benches (SNDR, settling, wake, sleep current) and the model bench |
| tools | gm/ID sweep, logic synthesis scripts, netlist writers and the flow script |
| model | Real-number SystemVerilog model of the loop and its driver (doc/model.rst) |
| signoff | CI's sign-off configuration, the part it shares with the full sign-off (parts/), the locked limits and the pending list |
| full | The full sign-off configuration and, once a full run has completed, its results |
| doc | Design review table, design notes |
