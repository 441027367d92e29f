# Ankora

Ankora is a second-order, feed-forward, switched-capacitor delta-sigma modulator hard macro for IHP SG13G2 at 1.2 V. It converts 16.384 kHz of audio at a 1.048576 MHz clock (OSR 32) and 2.048 kHz of EMG at 262.144 kHz (OSR 64) with a 4-bit flash quantizer, and it sleeps between bursts from one enable pin. The whole macro is hand-written SPICE on the kit's `sg13_lv` devices, with its control logic in synthesisable SystemVerilog.

The first integrator uses a programmable gain-enhanced current-mirror OTA. Its PMOS input pair has a fixed tail and is always on. Four output mirror branches per side are switched in per mode (one for EMG, four for audio), so the bandwidth and current follow the clock while the input-referred noise stays the same. A switched-capacitor CMFB holds the output common mode in every branch setting, and the OTA drives in both phases.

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

| Interval after CLK falls, audio | Budget | tt, 1.2 V, 27 C (schematic, clkgen_edges with the chain delays) |
|---|---|---|
| Non-overlap, phi1 to phi2 and back | at least 3 ns | 4.42 ns |
| Strobe | | 8.55 ns |
| Capture of the decisions | at most 20 ns | 11.6 ns |
| Capture to phi2d, for the DWA select | at least 10 ns | 14.58 ns |
| phi2d rising | at most 40 ns | 26.18 ns |
| Integration window, phi2d to phi2 falling | at least 420 ns | 450.96 ns |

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

Every figure below is a schematic figure (no block is drawn yet) from `signoff sim signoff/ankora.toml BENCH --corner CORNER`. The rows marked first build were run on blocks that this landing leaves unchanged. Transistor figures carry no device noise, since ngspice's devices are silent in transient, and the noise figures are estimates from `.noise`. The full `signoff run` of CI covers all four corners, and its open items are listed in `signoff/pending`.

| Row | Limit | Figure at tt, 1.2 V, 27 C | Run |
|---|---|---|---|
| First-OTA phase margin, audio / EMG | at least 60 deg | 72.4 / 87.2 deg | ota1_ac, first build |
| First-OTA common-mode phase margin, audio / EMG | at least 45 deg | 90.2 / 91.3 deg | ota1_ac, first build |
| Second-OTA phase margin | at least 60 deg | 79.1 deg | ota2_ac, first build |
| Second-OTA common-mode phase margin | at least 45 deg | 88.1 deg | ota2_ac, first build |
| First-integrator settling error, 2 LSB steps | at most 0.1 % | 0.064 % (0.096 % at ss, 1.08 V, 0 C, 0.141 % at ss, 1.08 V, 70 C and 0.026 % at ff, 1.32 V, 0 C) | int1_settle with the chain clock generator |
| Clock generator edges | see the timing table | met at all four corners | clkgen_edges with the chain delays |
| Power-down current, clock stopped | at most 200 nA | 60.0 nA | sleep, last CI run |
| Adder attenuation with the flash as load | 0.123 to 0.151 | 0.1359 (0.1281 at ff, 1.32 V, 0 C to 0.1486 at ss, 1.08 V, 0 C); the ladder is scaled for 0.1376 | adder_alpha, rebuilt flash |
| OTA1 thermal noise in band, audio | budget 6.4e-10 V^2 | 8.8e-10 V^2 (estimate) | ota1_noise, first build |
| OTA1 flicker noise in band, audio | budget 0.3e-10 V^2 | 5.2e-10 V^2 (estimate) | ota1_noise, first build |
| Flash trip points, swept up and down | at most 0.25 LSB, 30 trips | 0.087 LSB, 30 trips (0.75 LSB at ff, 1.32 V, 0 C, 1.08 and 1.58 LSB at the ss corners) | flash_dc, rebuilt flash |
| Comparator decision, 0.05 LSB | at most 3 ns, no wrong decision | 1.10 ns, no wrong decision (2.15 ns at ss, 1.08 V, 0 C and 0.84 ns at ff, 1.32 V, 0 C, where comparator 14 reads 6 and 2 cases wrong; the ss, 1.08 V, 70 C run stopped with "timestep too small" at 2.87 us) | flash_decide, last CI run |
| Transistor SNDR, audio and EMG | 70 dB, 78 dB | not measured | tran_audio, tran_emg |
| Total power, audio | at most 80 uW | not measured | power |
| Wake-up and start-up | at most 50 us | not measured | wake, bias_start |
| Model SNDR and model agreement | 70 dB, 78 dB, 10 % | the model is not built | model |

The clock generator's edges over the corners (clkgen_edges, with the real loads and the bench's 1 Ohm supply, schematic) are:

| Figure | Budget | tt, 1.2 V, 27 C | ss, 1.08 V, 0 C | ss, 1.08 V, 70 C | ff, 1.32 V, 0 C |
|---|---|---|---|---|---|
| nonoverlap_ns | at least 3 | 4.42 | 5.35 | 6.31 | 3.41 |
| strobe_ns | | 8.55 | 10.48 | 12.24 | 6.57 |
| capture_ns | at most 20 | 11.60 | 14.19 | 16.70 | 8.89 |
| select_ns | at least 10 | 14.58 | 17.33 | 20.96 | 11.25 |
| phi2d_ns | at most 40 | 26.18 | 31.54 | 37.67 | 20.14 |
| window_ns | at least 420 | 450.96 | 445.71 | 439.57 | 456.93 |
| timepoints_per_cycle | | 516 | 499 | 486 | 546 |

These come from one `signoff sim` run of clkgen_edges at each corner with the chain delays, which all four ran through their 20 cycles, and the last CI run gave the same figures. The chains' delays spread by a factor of 1.85 from ff, 1.32 V, 0 C to ss, 1.08 V, 70 C, so the select time at ff and phi2d at ss, 1.08 V, 70 C are the two tight figures.

### Simulation cost

The whole-macro benches run at Gear integration with trtol=1 and ngspice's default sparse solver (benches/ankora_options.spice), because a looser truncation tolerance lets the integrator damp a latch's regeneration, and KLU doubled the Newton iterations per time point on this circuit. The budgets are 6 s of CPU per audio clock cycle and 8 s per EMG clock cycle.

The deck-printed cpu_s_per_cycle needs a whole record, which no run has reached yet. Runs of the tran_audio and tran_emg decks by hand without the cap (schematic, chain clock generator, on a machine running other simulations) give their cost from their own `rusage all`:

| Run (by hand, schematic) | Simulated | CPU per clock cycle | Accepted / rejected time points per cycle | Newton iterations per point |
|---|---|---|---|---|
| tran_audio, tt, 1.2 V, 27 C | 196.9 us, then "timestep too small" | 28 s | 538 / 227 | 5.5 |
| tran_audio, ss, 1.08 V, 70 C | 56.8 us, then "timestep too small" | 28 s | 505 / 201 | 5.6 |
| tran_emg, tt, 1.2 V, 27 C, EN at 0.5 us | 32 us | 34 s | 580 / 231 | 5.4 |

Nearly every time point falls in the bursts that follow the clock, phase, strobe, capture and phi2d edges (doc/design_notes.rst, Simulation cost of the whole macro). At this cost a 256-cycle audio record with its wake needs about 2.5 hours and a 512-cycle EMG record about 5 hours, so the whole-macro benches are capped in CI and their rows stay open.

The long runs still stop with "timestep too small" about 1 ns before a strobe, after 30 to 200 cycles (doc/design_notes.rst, Stops with timestep too small). The tt run above also showed the loop losing its feedback after ten cycles of conversion through a fault in the logic model, which is mended (doc/design_notes.rst, DWA select in the logic model). No transistor-level SNDR has been measured yet.

A whole `.ci/run` on a clean clone, with an empty HOME, took 47 minutes of wall time on 8 cores (the sign-off's spec group 2,783 s, ending in SIGNOFF OPEN with 12 of 33 rows met), most of it in the 10-minute caps of the whole-macro benches, in clkgen_edges and in flash_dc. The specification aims at 30 minutes.

A record of 256 (audio) or 512 (EMG) cycles holds only four in-band bins, so its SNDR reading of an ideal loop spreads from about 7 dB below to 6 dB above the long-record value. The transistor rows show that the loop works, and the datasheet's SNDR will come from the model's long records.

## Using the project

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, Yosys with `read_slang`, Icarus Verilog, Python 3 with numpy and pytest, and the `signoff` command, which is the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job, the typical audio transient, which prints its SNDR:

    make audio

At the present simulation cost this run stops at its 10-minute cap before the record is complete and prints no SNDR, and the transient can also stop with "timestep too small" just before a strobe (see Simulation cost).

Run the tests: the measurement tests, then `signoff run` on every configuration in `signoff/`, then the list of open items:

    make check

Other targets: `make gmid` sweeps the gm/ID tables into `build/gmid/`, and `make all` builds the logic netlists into `build/`.

## Layout of the sources

| Folder | Contents |
|---|---|
| circuits | One SPICE subcircuit per block, `ankora.spice` holds only the wiring |
| rtl | Control logic (SystemVerilog) |
| benches | ngspice testbenches, one per figure of the specification |
| ankora | Measurement code used by the benches (SNDR, settling, wake, sleep current) |
| tools | gm/ID sweep, logic synthesis scripts and netlist writers |
| signoff | Sign-off configuration, locked limits and the pending list |
| doc | Design review table, design notes |
