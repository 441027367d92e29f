# Ankora

Ankora is a second-order, feed-forward, switched-capacitor delta-sigma modulator hard macro for IHP SG13G2 at 1.2 V. It converts 16.384 kHz of audio at a 1.048576 MHz clock (OSR 32) and 2.048 kHz of EMG at 262.144 kHz (OSR 64) with a 4-bit flash quantizer, and it sleeps between bursts from one enable pin. The whole macro is hand-written SPICE on the kit's `sg13_lv` devices, with its control logic in synthesisable SystemVerilog.

The first integrator uses a programmable gain-enhanced current-mirror OTA. Its PMOS input pair has a fixed tail and is always on. Four output mirror branches per side are switched in per mode (one for EMG, four for audio), so the bandwidth and current follow the clock while the input-referred noise stays the same. A switched-capacitor CMFB holds the output common mode in every branch setting, and the OTA drives in both phases.

```
            +--------------------- u (feed-forward) ---------------------+
            |                                                            v
INP/INN --+-+-> [DAC 15 x Cu] -> [INT1: OTA1, Ci1] -v1-> [INT2: OTA2] -v2-> [ADDER] -> [FLASH x15] -> COMP[14:0]
               ^                                  \___________________/^                            |
               |                                    v1 ----------------+                            v
               +---- UP/DOWN[14:0] <---------------- [CTRL: DWA, wake, mode] <-------------------------+
                                                         |          -> DOUT[3:0]
CLK -> [CLKGEN: phi1, phi1e, phi2, phi2d, strobe]   EN, MODE -> [CTRL]   [BIAS: start-up, power-down, ready]
```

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

The figures below come from `signoff sim signoff/ankora.toml BENCH --corner tt_1v20_27c`, run on the schematics (no block is drawn yet) during the first build of the macro. Transistor figures carry no device noise, since ngspice's devices are silent in transient. The noise figures are estimates from `.noise`. The full `signoff run` of CI covers all four corners, and its open items are listed in `signoff/pending`.

| Row | Limit | Figure at tt, 1.2 V, 27 C | Source |
|---|---|---|---|
| First-OTA phase margin, audio / EMG | at least 60 deg | 72.4 / 87.2 deg | schematic, ota1_ac |
| First-OTA common-mode phase margin, audio / EMG | at least 45 deg | 90.2 / 91.3 deg | schematic, ota1_ac |
| Second-OTA phase margin | at least 60 deg | 79.1 deg | schematic, ota2_ac |
| Second-OTA common-mode phase margin | at least 45 deg | 88.1 deg | schematic, ota2_ac |
| First-integrator settling error, 2 LSB steps | at most 0.1 % | 0.063 % (0.066 % at ss, 1.08 V, 70 C and 0.044 % at ff, 1.32 V, 0 C; the ss, 1.08 V, 0 C run stops with a convergence error) | schematic, int1_settle |
| Power-down current, clock stopped | at most 200 nA | 58.9 nA | schematic, sleep |
| Adder attenuation with the flash as load | 0.123 to 0.151 | 0.137 (0.129 to 0.149 over the four corners) | schematic, adder_alpha |
| OTA1 thermal noise in band, audio | budget 6.4e-10 V^2 | 8.8e-10 V^2 (estimate) | schematic, ota1_noise |
| OTA1 flicker noise in band, audio | budget 0.3e-10 V^2 | 5.2e-10 V^2 (estimate) | schematic, ota1_noise |
| Transistor SNDR, audio and EMG | 70 dB, 78 dB | not measured | tran_audio, tran_emg |
| Total power, audio | at most 80 uW | not measured | power |
| Wake-up and start-up | at most 50 us | not measured | wake, bias_start |
| Model SNDR and model agreement | 70 dB, 78 dB, 10 % | the model is not built | model |

The whole-modulator transient costs about 40 s of CPU per audio clock cycle (Gear integration, reltol 1e-4, tt, measured over the first 18 us on this project's 8-core build machine), so one 512-cycle record takes about 6 hours. With default tolerances it stops with "timestep too small" at a flash strobe within the first microseconds. The transient rows stay open until both are solved (see doc/design_notes.rst). The EMG transient's CPU per cycle is not measured yet, because every EMG run stopped before it reached a steady state.

A whole `.ci/run` on a clean clone took 40 minutes of wall time on 8 cores (189 minutes of CPU), most of it in the 15-minute caps of the whole-macro benches and the 30-minute cap of flash_dc.

## Using the project

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, Yosys with `read_slang`, Icarus Verilog, Python 3 with numpy and pytest, and the `signoff` command, which is the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job, the typical audio transient, which prints its SNDR:

    make audio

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
