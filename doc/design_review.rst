Design review of the plan
=========================

The plan was reviewed before design work by reading and hand calculation. Each finding below gives the failing case, its severity, the fix taken into the plan (or the reason for none) and the test or run that covers it. A second review of the plan added C1 to C3.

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
     - int1_settle, two 2 LSB steps of opposite sign with the real DAC, switches and loads, error against the same circuit's settled value, every corner (row settle_audio; the ss, 1.08 V, 0 C run stops with a convergence error).
   * - R2
     - Thresholds on the DAC levels give code 8 for a zero input, so v2 carries a -20 mV offset that eats half its swing.
     - medium
     - Thresholds at (k - 7) LSB, between the DAC levels and symmetric about VCM.
     - flash_dc sweeps all 15 trip points up and down against their ideal places, but does not yet finish within its CI time cap; tran_audio prints the mean held v2 once it runs.
   * - R3
     - An adder attenuation of 0.17 leaves about 6 fF of gate for each comparator input, so the offset misses its budget, and a larger pair lowers alpha and the quantizer gain.
     - high
     - Adder unit of 200 fF, alpha measured with the comparators' input capacitance, PMOS comparator pairs, offset budget set later by the model's threshold sweep.
     - adder_alpha measures alpha with the real flash as load; the mismatch run and the model sweep are not built yet.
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
