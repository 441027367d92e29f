Design review of the plan
=========================

The plan was reviewed before design work by reading and hand calculation. Each finding below gives the failing case, its severity, the fix taken into the plan (or the reason for none) and the test or run that covers it. A second review of the plan added C1 to C3. After the first build, in which no whole-modulator transient ran, the changed parts of the plan were reviewed again, partly from runs of the first cut at tt, which added R11 to R18. After the rebuild a third round, from the rebuilt netlists and runs of it, added R19 to R26. R20, R21, R23, R24 and R26 are covered below, R21 by its traced cause only. R19, R22 and R25 (the long records' cost, the cost budget and the wake replay) are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The DAC step at phi2d couples through Ci1, so v1 first moves about 0.7 of the step the wrong way, and a 2 LSB step slews the weak-inversion pair. With a 54 ns time constant at ss, 1.08 V, 0 C the error after 420 ns is 0.13 %.
     - high
     - Closed-loop time constant at most 52 ns at the worst corner and 40 ns at tt, B gm1 about 75 uS, GBW at least 9 MHz.
     - int1_settle, two 2 LSB steps of opposite sign with the real DAC, switches and loads, error against the same circuit's settled value, every corner (row settle_audio; the bench's 0.161 % at ss, 1.08 V, 70 C with the earlier CMFB presets was v1's drift through its held phase, not settling error, and its 0.150 % with the present ones is not split yet).
   * - R2
     - Thresholds on the DAC levels give code 8 for a zero input, so v2 carries a -20 mV offset that eats half its swing.
     - medium
     - Thresholds at (k - 7) LSB, between the DAC levels and symmetric about VCM.
     - flash_dc sweeps all 15 trip points up and down against their ideal places, but does not yet finish within its CI time cap; tran_audio prints the mean held v2 once it runs.
   * - R3
     - An adder attenuation of 0.17 leaves about 6 fF of gate for each comparator input, so the offset misses its budget, and a larger pair lowers alpha and the quantizer gain.
     - high
     - Adder unit of 200 fF, alpha measured with the comparators' input capacitance, PMOS comparator pairs, offset budget set later by the model's threshold sweep.
     - adder_alpha measures alpha with the real flash as load (0.168 to 0.173 over the corners with the StrongARM flash, whose PMOS inputs are off until the strobe). The taps now copy the adder node, so the thresholds no longer depend on alpha (R20). The mismatch run and the model sweep are not built yet.
   * - R4
     - OTA1's sampled thermal noise grows with the mirror ratio, about 6.4e-10 V^2 in band in audio mode.
     - medium
     - Noise budget restated, mirrors and current sources in moderate to strong inversion, the EMG stretch row may stay unmet.
     - ota1_noise, thermal and flicker estimates for each branch setting.
   * - R5
     - In EMG mode 50 us is 13 clock cycles, and a switched-capacitor CMFB starting 0.5 V off still misses 20 mV at 50 us.
     - high
     - CMFB capacitors preset between VCM and a replica of the control voltage during sleep and reset; the reset ends 2 (EMG) or 8 (audio) cycles after ready.
     - wake in both modes at every corner, started from a transient sleep (row wake).
   * - R6
     - The wake figure can pass while the CMFB is still wrong, and a signed sum of sleep currents lets a leak between pins cancel.
     - high
     - wake_us takes the later of the bias settling and the last common-mode excursion after the reset ends; the sleep current sums magnitudes.
     - Tests of the wake and sleep measurements with a late excursion and opposite pin currents; rows wake and sleep_current.
   * - R7
     - A MODE change while running restarts the wake count every cycle, and an unsynchronised MODE edge reaches the latch, the branch enables and the counter on different cycles.
     - medium
     - MODE synchronised by two flip-flops; a change asserts reset, loads latch and branch enables together and restarts the wake count.
     - The logic bench is not built yet (row logic_failures is pending).
   * - R8
     - With EN high during the supply ramp the control logic starts in a random state.
     - medium
     - The logic is reset by EN low or by the bias generator's ready output, with asynchronous assertion and a two-flip-flop release.
     - bias_start on the whole macro with EN tied to the ramping supply, every corner (row bias_startup).
   * - R9
     - A whole-modulator transient costs seconds of CPU per cycle, so a Hann-windowed tone in a short EMG record leaves few in-band bins, and eight long runs fill the CI budget.
     - high
     - At least 512 cycles in both modes after the wake, SNDR from the Hann-windowed residual after a least-squares tone fit, CPU per cycle recorded.
     - Tests of the SNDR measurement on synthetic noise-shaped records; tran_audio and tran_emg (rows function_audio, function_emg).
   * - R10
     - The continuous v1 waveform peaks near 190 mV from the phi2d feedthrough, against about 80 mV for the held value.
     - medium
     - The first-integrator swing is the value held at the end of phi1, in the transistor run and in the model.
     - tran_audio prints the held peak; the model comparison (row model_agreement) is pending until the model exists.
   * - C1
     - The model's noise input, applied once a sample, spreads OTA1's flicker noise to fs/2 and counts about 1/28 of it in band, so the EMG SNDR row could pass falsely.
     - high
     - ota1_noise prints thermal noise (folded, divided by the OSR) and flicker noise (16 Hz to the band edge, not divided) as separate figures, for the model to add apart.
     - ota1_noise; the model is not built yet.
   * - C2
     - wake_us ignored the release of the integrator reset, so a macro still in reset at 50 us could pass.
     - medium
     - wake_us is the latest of three times, the reset release included, in both modes.
     - Tests of the wake measurement in which the release is the latest term; row wake.
   * - C3
     - With a 512-cycle record, a tone in bin 2 (EMG) or bin 3 (audio) puts its third harmonic outside the summed band.
     - medium
     - The tone sits in bin 1 in EMG mode and bin 2 in audio mode (third harmonic in bins 3 and 6, inside the band), and the offset is fitted with the tone before windowing.
     - tran_audio and tran_emg.
   * - R11
     - One first-cut comparator given 1 mV, strobed from a source with a 10 ns maximum step at the truncation tolerance of 7 that the whole-macro benches set, held both latch outputs near 0.46 V for 390 ns under Gear and decided at random under trapezoidal integration. At trtol=1 it decided within nanoseconds, so every flash decision in the first whole-macro runs was numerically meaningless.
     - high
     - The comparator must reach a full-rail decision within 3 ns of the strobe at ss, 1.08 V, 0 C for 0.05 LSB. Every bench in which a latch decides includes one set of options (Gear, trtol=1, the default sparse solver), and a decision counts only where it also holds at a tenfold tighter tolerance and a tenth of the maximum step.
     - flash_decide at every corner, at the bench options and at the tighter ones (rows flash_wrong_decisions and flash_decide_time): no wrong decision and 0.69 to 2.11 ns at ss, 1.08 V, 0 C, ss, 1.08 V, 70 C and ff, 1.32 V, 0 C; the run stops at tt, 1.2 V, 27 C with "timestep too small" (node vdd) at 0.963 us, 9 ns after the first CLK fall, as the warm-up strobe of its first bisection run rises.
   * - R12
     - At the first strobe the floating adder output fell 65 mV in common mode and ladder tap lad7 fell 32 mV, against an LSB of about 11 mV at the comparators.
     - medium
     - The threshold error at the moment of decision, kickback included, counts in the 0.25 LSB budget and is measured with the real comparators strobed.
     - flash_dc strobes the real comparators over a slow ramp at every corner (rows flash_trip_error and flash_trips: every trip point within 3/16 LSB of its threshold at all four corners), and flash_decide prints kickback_mv and the common-mode difference at the moment of decision (234 to 394 mV and 16.3 to 18.8 mV at the three corners where it runs). The mismatch samples that feed the model are not run yet.
   * - R13
     - Registering SEL on a CLK edge feeds the previous cycle's code back, the loop polynomial gains poles of magnitude 1.52 and the quantizer overloads within about five cycles. The default XSPICE gate delay of 1 ns would also stretch the COMP to SEL path past phi2d.
     - high
     - The control logic captures the comparators' decision at a strobe-delayed edge, SEL is combinational from that code and the DWA pointer (registered on CLK rising), the DAC's kit-cell drivers gate SEL with phi2d, and the XSPICE gate delays are near the kit cells' own.
     - tran_audio and tran_emg converting (rows function_audio and function_emg); clkgen_edges holds the time from capture to phi2d (row clkgen_select). The logic bench and the flow's COMP to SEL check are not built yet.
   * - R14
     - An EMG cycle spans four times the simulated time of an audio cycle, and at the first cut's rate of about 100 time points per microsecond even asleep, 512 EMG cycles would cost over two hours at tt and the whole-macro runs would exceed the CI limit. flash_dc's strobe count was not budgeted.
     - high
     - CPU budgets per clock cycle for the whole macro at tt, EMG measured rather than assumed, the idle time-point rate brought down, flash_dc held to at most 400 strobes a corner.
     - tran_audio and tran_emg print cpu_s_per_cycle and timepoints_per_cycle from ngspice's own rusage in the same run, and the README records them with the CI wall time.
   * - R15
     - Fitting the tone and offset with equal weights before windowing carries the record-edge terms of the shaped noise into band on 256 and 512 cycles, so an ideal loop reads several dB low.
     - high
     - The fit is weighted by the Hann window, as the measurement already did, and the plan's wording is corrected.
     - Known-answer tests of the SNDR measurement at 256 and 512 samples: shaped noise of known in-band power, and an ideal loop cut into windows against its own long record and the linear quantization-noise model.
   * - R16
     - With four in-band bins, an ideal loop's reading spreads from about 7 dB below to 6 dB above its long-record value, so a loop truly at 74 dB reads under 70 dB in about a quarter of records.
     - medium
     - None beyond the record lengths. The transistor rows show that the loop works, and the datasheet's SNDR will come from the model's long records. A fit of the noise shape was not taken, because it would hide in-band tones and distortion.
     - tran_audio and tran_emg at every corner; the model bench, which is not built yet.
   * - R17
     - The held v1 peak of a 256-cycle closed-loop record is a random extreme that spreads by about 7 % between records, so a closed-loop model and the transistors can differ by that much with nothing wrong.
     - medium
     - The model's first integrator is replayed on the transistor run's own input and DOUT sequence, and the held peaks are compared on the same sequence.
     - tran_audio's swing_error_pct (row model_agreement), which comes with the model and is not built yet.
   * - R18
     - With Gear and trtol=1 the first whole macro still stopped with "timestep too small" at a strobe. The clock generator and the flash together on the bench's 1 Ohm supply stopped at the fourteenth strobe, while each ran alone. The strobe was the AND of phi2 and an RC-delayed copy, so its slow edge held the flash's large strobe buffer in its linear region while that current through the supply moved the thresholds that shape the edge. The ramps also cost the clock generator 322 time points per cycle.
     - high
     - The plan asks for inverter-chain delays, no RC ramp into a logic input and VDD decoupling in the flash. Every delay in the clock generator is now a chain of long-channel inverters ending in a 0.5 um stage and a kit inverter, and every phase gate also takes CLK, so the phases drop at once on the opposite edge and EN low holds them all. The flash (97 pF), the clock generator (20 pF) and the DAC drivers (10 pF) carry their own VDD decoupling. The bias generator's ready output goes through a Schmitt stage.
     - clkgen_edges prints its edge times and time points per cycle at every corner (rows clkgen_nonoverlap, clkgen_capture, clkgen_select, clkgen_phi2d and clkgen_window), and with the chains it ran through at all four corners. Every whole-macro bench must give a figure at every corner. That stays open, because the long runs cost about 25 s of CPU per audio cycle and reach their caps, and the stops are traced but not fixed (R21).
   * - R19
     - The kit's PSP model costs about 12 us per device evaluation, and a clean edge through three kit inverters costs about 180 Newton iterations at Gear and trtol=1. With at least six edge bursts a cycle the whole macro needs about 17 s per audio cycle, so a 512-cycle EMG record takes about 2.5 hours a corner, beyond a 120-minute CI, and function rows kept pending in CI would block every release.
     - high
     - Two configurations with the same locked limits: CI's (signoff/ankora.toml), which holds what a bounded run can measure, and the full sign-off (full/ankora.toml, run by ``make full``), which adds the 256- and 512-cycle records at every corner and writes its figures, verdict, commit and date into full/results.md. The cost budget is counted in Newton iterations per cycle (R22).
     - ``make full`` and its committed results, with the writer's known-answer tests. No full run has completed yet: at about 3,000 Newton iterations per audio cycle it needs more than ten hours on 8 cores.
   * - R20
     - The rebuilt comparator was not a StrongARM latch: each input device had its source at VDD and a drain switch of its own, with no shared tail. At ss, 1.08 V its inputs sat in weak inversion, where a common-mode difference between the adder output and a tap pair turned into about 1.7 times as much differential error, and the strobe kicked the adder output about 20 mV further than the taps. Comparator 14 read 2 to 6 of its 12 flash_decide cases wrong at the ss corners and at ff, and the outer trip points missed by 0.75 to 1.58 LSB.
     - high
     - Fifteen PMOS StrongARM latches (clocked tail, differential-difference input, cross-coupled pair, resets to ground). Each comparator's taps are scaled copies of an adder output node, reset with it and switched from a ladder node to VCM as the adder's bottom plates are switched, so they follow the adder's attenuation, common mode and kick. The adder outputs and the taps rest at 0 V, which gives the PMOS inputs the whole supply of gate drive.
     - flash_decide (rows flash_wrong_decisions and flash_decide_time) and flash_dc (rows flash_trip_error and flash_trips) at every corner. flash_dc puts every trip point within 3/16 LSB of its threshold at all four corners; flash_decide reads no case wrong at ss, 1.08 V, 0 C, ss, 1.08 V, 70 C and ff, 1.32 V, 0 C, and stops at tt, 1.2 V, 27 C with "timestep too small" (node vdd) at 0.963 us, 9 ns after the first CLK fall, as the warm-up strobe of its first bisection run rises.
   * - R21
     - The long runs stop with "timestep too small" about 1 ns before a strobe after 30 to 200 cycles, and flash_decide stops at tt, 1.2 V, 27 C as its first strobe rises.
     - high
     - Traced with the solution vector logged at every Newton iteration. A step that has grown along a slow ramp, or after a long step before a CLK edge, spans the whole cascade from the sharpening stage to the latches' regeneration. PSP through OSDI has no voltage limiting, so the iterates run to hundreds of volts and overflow, and ngspice retries every shorter step from the non-finite iterate. The benches now hold the step short while the strobe chain fires (a guard that reads the chain's last slow node and loads none) and step at most 20 ns; on a stress deck of 33 strobes the guard took the stops from 3 of 8 copies to 0 of 16 over the four corners. The circuit's own fix, a strobe path whose edges sharpen gradually, is not built (design notes, Trials against the stops, and the strobe guard).
     - flash_decide at every corner (met with the guard); the eight wake runs and bias_start at tt (run through outside CI, after the ready detector's Schmitt stage, which stopped the EMG wake at tt, was slowed and guarded); the power bench (stops at 17.17 us at tt, open); the full sign-off completing its long records (open).
   * - R22
     - A cost budget in seconds per cycle passes or fails with the machine, because one Newton iteration of the same macro costs 10.8 ms on one machine and 16.5 ms on another.
     - medium
     - The budget is counted in Newton iterations per cycle (1,300 audio, 1,500 EMG at tt, over a whole record), and CPU is recorded beside it.
     - tran_audio, tran_emg, wake, bias_start and power print iterations, time points and CPU per simulated cycle from ngspice's ``rusage all``. The wake at tt in audio mode (schematic) took 3,013 iterations and 16.7 s of CPU per audio cycle, so the budget is not met.
   * - R23
     - A shared tail does not make the threshold independent of the common-mode difference dV between the adder output and a tap pair. With inputs near weak inversion, comparator 14, whose taps are 78 mV apart, moves about 1.7 mV for every millivolt of dV at ss, 1.08 V, 0 C, so the 20 mV kick difference of the first rebuild moved it by more than an LSB.
     - high
     - dV is held small by construction, because each tap copies an adder output node, and its effect small, because the inputs have the whole supply as gate drive (a millivolt of dV moves comparator 14 by about 0.1 mV). A ladder of 74 equal units puts its middle tap on VCM. A first version with NMOS inputs at the 0.6 V common mode still tripped up to 0.95 LSB off from 4 to 7 mV of dV (design notes, StrongARM flash and its threshold taps).
     - flash_decide prints dV at the moment of each decision (cm_difference_mv) at every corner: 16.3 to 18.8 mV at ss, 1.08 V, 0 C, ss, 1.08 V, 70 C and ff, 1.32 V, 0 C, while the tt run stops at its first strobe. flash_dc's trip error at every corner.
   * - R24
     - flash_decide judged its small cases about the nominal threshold, while the trip budget is 0.25 LSB, so a comparator within budget could read the +0.05 LSB case wrong, and one further off was never timed near its own trip point.
     - medium
     - flash_decide bisects the trip points of comparators 7 and 14 to about 0.01 LSB in the same ngspice run, judges plus and minus 0.05 and 0.25 LSB about each trip point at the bench options and at a tenfold tighter trtol with a tenth of the maximum step, judges plus and minus 0.3 and 1 LSB about the nominal threshold, and takes decide_ns at 0.05 LSB about the trip point. flash_dc bounds all 30 trip points, swept up and down at 8 strobes per LSB, at 0.25 LSB with half a step added.
     - flash_decide and flash_dc at every corner, with known-answer tests of both posts.
   * - R25
     - A 32-cycle record after the reset cannot tell a loop with -60 dBc of input error from the ideal loop by its decimated output, because at that length both give the same mean error within 0.03 LSB.
     - medium
     - The wake tone is phased so that its peak falls 16 cycles after the expected reset release, and the held v1 is compared cycle by cycle with an ideal first integrator replayed on the run's own sampled input and DOUT, so quantization error cancels. A working loop stays within about 0.1 LSB over 32 cycles and the -60 dBc loop leaves about 0.45 LSB; the held peaks of v1 and v2 catch gross faults.
     - Rows wake_replay_error (at most 0.25 LSB), wake_v1_peak (1.2 LSB) and wake_v2_peak (0.75 LSB) in both modes at every corner, with known-answer tests of the replay (a short integrator, a code read a cycle late, a wrong sign and a doubled LSB). They stay open in CI with the wake row, whose runs reach their cap.
   * - R26
     - The schematics carried estimated wire loads only in the DAC, the adder and the integrators, so the clock generator's edges (1.25 and 2.3 ns of margin on its tightest rows), the flash's kick balance and OTA1's phase margin were all read without the buses that load them.
     - high
     - Every block carries kit cparasitic loads sized from its floorplan at about 0.125 fF per um of route. The clock generator carries its buses to the blocks (the phase buses about 300 to 335 um, 38 to 42 fF), OTA1 its outputs, summing-node inputs, mirror nodes and branch lines, the bias generator its reference and preset lines, the flash the adder outputs and the strobe across its comparators (40 fF each) and its decisions to the logic (12 fF), and the benches carry only what lies outside the block under test.
     - clkgen_edges, ota1_ac and ota2_ac at every corner with the loads: every row met, with phi2d at 39.03 ns at ss, 1.08 V, 70 C, select at 11.34 ns at ff and OTA1's audio phase margin at 60.87 deg at ss, 1.08 V, 0 C the tightest. flash_decide and flash_dc at every corner.
   * - R27
     - The CMFB preset replicas copy the pull-ups but not the output branch's current and drain voltage, so the integrators' output common mode settles outside 20 mV of VCM: wake missed.
     - high
     - Each preset comes from a replica of one output branch built from the OTA's own bias (half-tail copy, input, mirror diode and branch copies with their resistors, pull-up copy) with a small loop that holds the pull-up copy's drain at VCM.
     - cmfb_preset at every corner (row cmfb_preset_error, at most 5 mV; 0.53 mV at tt and at most 1.40 mV over the corners), with a planted fault on the replica's tail. Row wake, which stays open while the wake bench reaches its cap; its deck at tt, run by hand past the cap, gave 22.43 us (audio) and 28.15 us (EMG) with both common modes within 3.6 mV of VCM, and it stops at both ss corners (R21).
