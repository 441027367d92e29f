Real-number model
=================

The modulator's SNDR rows (sndr_audio, sndr_emg and the stretch row sndr_emg_stretch) are judged
on a real-number model of the loop, ``model/ankora_model.sv``, because a whole-macro transient
long enough for an SNDR reading costs hours per corner. The model is the loop's equations in
SystemVerilog, and each impairment in it comes from a short run of the transistor blocks at the
same corner and mismatch sample. The model bench (``python3 -m ankora.model_bench``, bench
``model``) makes those runs, writes the model's parameter file, runs the model over an amplitude
sweep in both modes and prints the peak SNDR of each mode.

Loop equations
--------------

Each rising clock edge runs one cycle. Both integrators delay, so the cycle reads v1 and v2 as
they were held at the end of the previous phi1.

1. The first integrator's input is the input u plus the noise of its path: kT/C and OTA1 thermal
   noise as one white Gaussian sample, and OTA1 flicker noise from a bank of first-order filters.
2. The adder forms y = alpha (u + w1 v1 + w2 v2), and the flash counts the comparators whose
   trip point (scaled by alpha) lies below y, bubbles included, as the control logic does.
3. DWA selects as many units as the code from the pointer on, and the pointer advances by the
   code modulo 15. The DAC level is the reference (0.6 V, REFP less REFN) times the sum of the
   selected units less the others, over the sum of all units.
4. The first integrator moves towards its target, v1 (1 + 1/A) + a1 (x - dac) over
   1 + (1 + a1)/A, with A the OTA1 gain and a1 the DAC capacitance over Ci1. The error at the
   end of the integration window is subtracted (see Settling).
5. The second integrator adds 0.5 v1 to v2.

Settling
--------

When phi2d connects the DAC, the step couples through Ci1 to v1 before OTA1 responds, so v1
first moves the wrong way. The model starts the error at (1 + feedthrough) times the step. The
error falls at the slew rate while it exceeds the slew rate times the time constant, and then
decays with the time constant until phi2 falls. The whole error left at that moment is kept.
That is pessimistic, because the summing node keeps its charge through phi1, so OTA1 completes
the share (Ci1 + Cp) / (Cs + Ci1 + Cp), roughly half, of the remaining transfer before v1 is
sampled (Cp is the summing node's own capacitance). The share is worked out from the summing
node's charge and has not been simulated.

Parameters
----------

Every parameter is measured at the corner and mismatch sample that signoff gives, unless the
table says otherwise. Decks are in ``benches/model``. They read ``$SIGNOFF_HEADER`` (models,
temperature, supply, mismatch seed) and ``$SIGNOFF_NETLIST`` (the bench's cells), and the bench
adds its own lines ahead of each deck's control block.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Parameter
     - Meaning
     - Source
   * - ``unit_0`` to ``unit_14``
     - DAC unit capacitance, mean of both sides
     - ``caps.sp``: AC current from REFP into the top plates with one unit selected at a time
   * - ``integrating_cap``
     - Ci1, mean of both sides
     - ``caps.sp``, AC current from v1 into the summing node
   * - ``alpha``, ``weight_v1``, ``weight_v2``
     - Adder attenuation and the feed-forward weights of v1 and v2
     - ``flash.sp``: adder output at the strobe for inputs of plus and minus 0.2 V (u),
       35 mV (v1) and 30 mV (v2)
   * - ``threshold_0`` to ``threshold_14``
     - Trip points in volts of u, offset and kickback included
     - ``flash.sp``: a staircase of inputs on the DAC levels from -12.5 to 12.5 LSB, then three
       rounds of bisection, one strobe per comparator a round
   * - ``ota1_gain``
     - OTA1 open-loop gain at 10 Hz
     - ``ota1.sp``, AC analysis in the integration phase, for each mode's branch setting
   * - ``feedthrough``, ``slew_rate``, ``time_constant``, ``window``
     - First-integrator settling
     - ``int1_step.sp``: DAC, int1 and OTA1 stepped by 2 and 6 LSB of each sign
   * - ``thermal_variance``
     - OTA1 thermal noise per sample, the in-band estimate times the OSR
     - ``ota1.sp``, ``.noise`` (estimate)
   * - ``flicker_power``
     - OTA1 flicker noise from 16 Hz to the band edge, added in band whole
     - ``ota1.sp``, ``.noise`` (estimate)
   * - ``ktc_variance``
     - 4kT/Cs per sample for the sampling and DAC capacitors, Cs the sum of the units
     - Computed from ``caps.sp`` and the corner's temperature (estimate)
   * - ``integrator2_gain``
     - C2s / C2i
     - Netlist value, 0.5
   * - ``reference``
     - REFP less REFN
     - Pin value, 0.6 V
   * - ``seed``, ``dwa``
     - Noise seed and DAC selection
     - The sample number and mode; DWA on

The step run drives the phases from sources. phi2d rises 420 ns before phi2 falls in audio mode,
the least that the clkgen_window row allows, and 40 ns after CLK falls in EMG mode, the latest
that the clkgen_phi2d row allows. The bias comes from a 0.5 uA sink and a copy of one OTA1
pull-up in place of the bias generator. The feedthrough is the mean wrong-way excursion over the
four steps, the slew rate the slower of the two 6 LSB steps' fastest slopes over 2 ns, and the
time constant the longest fitted to the decaying envelope of the error, where it lies between a
fifth of the step and the numerical floor. A window that ends with more than a fifth of its
step left shows no decay, and then the time constant is the error left over the slew rate.

The flash run uses ideal phases at the audio clock, as flash_dc does, for both modes. A
comparator that decides the same way over the whole staircase is taken to trip at 13 LSB on
that side, so it never trips within the loop's range, and the bench prints how many there were
(``trips_beyond``).

The noise terms are estimates, not a sampled-noise analysis. The thermal term is OTA1's
input-referred thermal noise integrated over the closed-loop bandwidth and folded into the band
by the OSR, as the ota1_noise bench takes it. The flicker bank puts a 1/f spectrum from 4 Hz up
to half the clock whose power from 16 Hz to the band edge is the flicker estimate. The model
then adds the noise at the first integrator's input, where the loop passes it to the output
with unity gain in band.

The model leaves out OTA1's settling in phi1 (int2 and the adder sample v1 at its end), OTA2's
gain and settling, and the noise of the second integrator, the adder and the comparators. The
loop shapes the last three by first or second order.

Running it
----------

You run the bench through signoff, at one corner and a number of mismatch samples::

    signoff sim signoff/ankora.toml model --corner tt_1v20_27c --samples 2 -j 2

Each sample runs in its own folder, which holds every deck as run, its ngspice log and its
waveforms, the model's parameter files (``model_audio.txt``, ``model_emg.txt``) and the codes of
every record. The model sweeps tones at -12, -6, -3, -2 and -1 dBFS over records of 16,384
cycles after 512 cycles of warm-up, in bin 53 (audio) and bin 27 (EMG). The SNDR is read by
``ankora.measure.sndr_db`` and the peak over the sweep is printed.

The bench prints these figures as ``name = number`` lines:

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Figure
     - Meaning
   * - ``sndr_audio_db``, ``sndr_emg_db``
     - Peak SNDR over the sweep (rows sndr_audio, sndr_emg, sndr_emg_stretch)
   * - ``peak_audio_dbfs``, ``peak_emg_dbfs``
     - Tone level of the peak
   * - ``alpha``, ``weight_v1``, ``weight_v2``
     - Adder gains
   * - ``trip_error_lsb``, ``trip_offset_lsb``
     - Largest trip-point error and the mean error, in LSB
   * - ``trip_resolution_lsb``, ``trips_beyond``, ``flash_bubbles``
     - Half width of the widest bracket, trips out of reach, strobes whose decisions were not a
       thermometer code
   * - ``dac_unit_ff``, ``dac_mismatch_pct``, ``a1``
     - Mean unit, its spread (one standard deviation) and Cs over Ci1
   * - ``ota1_gain_MODE_db``
     - OTA1 gain
   * - ``tau_MODE_ns``, ``slew_MODE_v_per_us``, ``feedthrough_MODE``, ``window_MODE_ns``
     - Settling parameters
   * - ``settle_MODE_pct``, ``settle_model_MODE_pct``
     - Error left at the end of the window for a 2 LSB step, transistors and model
   * - ``noise_ktc_MODE_v2``, ``noise_thermal_MODE_v2``, ``noise_flicker_MODE_v2``
     - Noise in band, in V^2 (estimates)
   * - ``spice_cpu_s``, ``model_cpu_s``
     - CPU time of the block runs and of the model runs

The bench exits with an error, and prints no figure, when a deck fails, a log holds an ngspice
error, a printed value is missing, a step or an input is not where it was asked for, or a model
run stops.

Results
-------

The table gives the spread over the four mismatch samples at each corner, from one
``signoff sim`` run of the bench on the schematics of this landing (16 runs).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ss, 1.08 V, 70 C
     - ff, 1.32 V, 0 C
   * - sndr_audio_db (at least 70)
     - 72.11 to 75.15
     - 69.88 to 74.67
     - 69.83 to 73.81
     - 71.33 to 75.54
   * - sndr_emg_db (at least 78, stretch 85)
     - 80.40 to 80.85
     - 79.31 to 81.04
     - 78.43 to 79.84
     - 79.79 to 81.02
   * - trip_error_lsb
     - 1.56 to 3.69
     - 1.81 to 3.31
     - 1.81 to 3.31
     - 1.56 to 4.19
   * - flash_bubbles (of 81 strobes)
     - 11 to 46
     - 3 to 34
     - 4 to 42
     - 11 to 48
   * - tau_audio_ns
     - 30.0 to 35.4
     - 36.1 to 43.8
     - 37.2 to 38.5
     - 28.8 to 33.2
   * - slew_audio_v_per_us
     - 4.83 to 5.15
     - 3.88 to 3.96
     - 4.42 to 4.69
     - 5.38 to 5.73
   * - feedthrough_audio
     - 0.629 to 0.637
     - 0.625 to 0.634
     - 0.632 to 0.640
     - 0.638 to 0.641
   * - ota1_gain_audio_db
     - 42.9 to 43.3
     - 44.4 to 44.8
     - 40.9 to 41.3
     - 43.3 to 43.8
   * - noise_thermal_audio_v2 (estimate)
     - 8.4e-10 to 8.7e-10
     - 6.9e-10 to 7.1e-10
     - 8.8e-10 to 9.0e-10
     - 8.8e-10 to 9.1e-10
   * - noise_flicker_audio_v2 (estimate)
     - 5.1e-10 to 5.2e-10
     - 3.4e-10
     - 5.4e-10 to 5.5e-10
     - 6.7e-10 to 6.8e-10
   * - noise_flicker_emg_v2 (estimate)
     - 4.5e-10 to 4.7e-10
     - 3.1e-10
     - 5.0e-10 to 5.1e-10
     - 5.6e-10 to 5.7e-10
   * - spice_cpu_s
     - 170 to 189
     - 165 to 188
     - 153 to 161
     - 169 to 198

The model misses sndr_audio in sample 4 at both ss corners, by 0.1 and 0.2 dB, and meets
sndr_emg everywhere, with 0.4 dB to spare in sample 4 at ss, 1.08 V, 70 C. No run reaches the
85 dB stretch row. Settling costs nothing measurable: a 2 LSB step leaves at most 0.02 % of
itself at the end of the 420 ns window, and the model's settling term leaves less.

The flash's trip points are the largest impairment. Under the kit's mismatch models they lie up
to 4.2 LSB from their thresholds, and up to 48 of the 81 strobes of a run decide with bubbles,
while flash_dc, without mismatch, puts every trip point within 3/16 LSB. The same 16 parameter
files with the thresholds put back on their nominal places give 77.9 to 80.2 dB in audio mode
and 80.7 to 85.4 dB in EMG mode (the model alone, run by hand, not part of the bench), so the
trip points cost 3 to 10 dB in audio mode. The cause within the comparator has not been traced.

The bench took 3.0 to 3.5 minutes of CPU per corner and sample (ngspice 153 to 198 s, the
model 12 to 17 s), and the 16 runs took 25 minutes on two cores.

Tests
-----

``tests/test_model.py`` runs the model in Icarus. With ideal parameters and a white dither of
1e-4 of full scale, a -6 dBFS tone over 65,536 cycles gives 80.3 dB in audio mode and 88.4 dB in
EMG mode within 1 dB, the figures of an ideal loop of these coefficients. The tests then show
that 2 % unit mismatch costs far more without DWA than with it, that threshold offsets, a
missing top threshold, slow slewing, a long time constant and a low OTA1 gain each lower the
SNDR, that white noise lands in band divided by the OSR and flicker noise whole, and that a
missing, repeated, unknown or garbled parameter stops the run. ``tests/test_model_params.py``
covers the bench's readers and extraction with known answers.

The planted fault ``tests/faults/ota1_narrow_pair.patch`` draws OTA1's input pair 2.4 um wide in
place of 24 um. OTA1's in-band flicker estimate rises about fivefold, and sndr_emg reads 74.1 to
78.1 dB over the 16 runs, 14 of them below 78 dB, so signoff's faults check catches it.
