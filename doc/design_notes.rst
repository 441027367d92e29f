Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix taken.

Control logic in co-simulation
------------------------------

The control logic first ran in the whole-modulator transients through ngspice's d_cosim model with Icarus. With a 1 ps time precision the run printed "Error: time reversal in Icarus Shim VPI" on every rejected analog step, and with a 1 ns precision it stopped at 2.4 us with "XSPICE time is behind vtime". The cause is that d_cosim cannot roll the Verilog simulation back when ngspice rejects a time step after a digital event. The transients now run the same RTL after synthesis by Yosys to generic gates, written as XSPICE digital gates behind logic-level bridges (tools/ctrl_netlist.py), which the event-driven simulator rolls back with the analog solution. The power and sleep benches use the synthesis onto the kit's standard cells instead, so that the logic's power and leakage count.

Time steps in the long transients
---------------------------------

A maximum step left at its default (the print step of 2 ns) gave about 700 time points per audio cycle. The XSPICE bridges also cut the truncation tolerance trtol from 7 to 1. The transients now set the maximum step to 100 ns and keep trtol at 7 with the xtrtol option, which gave about a quarter of the time points for the same waveforms.

Operating point in sleep
------------------------

With EN low the ladder, the bias core and the OTAs are cut off, so several nodes float and the operating point failed after gmin and source stepping ("singular matrix" on the ladder). Every whole-macro bench now starts from zero state with uic and lets the macro settle in a simulated sleep before EN rises, which is also what the wake definition asks for.

Bias current
------------

The first constant-gm core had a 96 kohm rppd resistor and gave 1.07 uA instead of 0.5 uA, because the slope factor of the 2 um long devices is larger than the 1.3 assumed. The resistor is now 190 kohm (6 segments of 62 um), which gives 0.54 uA at tt.

Top-plate switch overlap
------------------------

phi1e, taken early from the phi1 chain, rose one gate delay after phi2 fell, so the DAC top plates could reach VCMI while the phi2 switch to the summing node was still turning off. phi1e now also waits for phi2_b in a three-input NAND.

CMFB preset replicas
--------------------

The bias generator's first replicas were 2 um by 2 um devices, not copies of the OTA pull-ups, and would have preset the CMFB capacitors to a control voltage that puts the output common mode off VCM. The second version copied only the pull-up device, diode-connected and fed from the core's sink (OTA1 1/6 um at 0.95 uA, OTA2 1/4 um at 1.0 uA). A switched-capacitor CMFB has no gain on its preset, so each integrator's output common mode settles at VCM plus the difference between the control voltage that its output branches need and the preset. cmfb_preset (below) read that difference as 7.7 to 21.7 mV for OTA1 and 17.8 to 25.8 mV for OTA2 over the four corners, all of one sign, and whole-macro transients run past the wake bench's CI cap showed the second integrator's output common mode outside 20 mV of VCM at tt, 1.2 V, 27 C, ss, 1.08 V, 0 C and ff, 1.32 V, 0 C, and the first integrator's at ss, 1.08 V, 0 C.

Each preset now comes from a replica of one output branch, built device for device from the OTA's own bias. Two copies of the tail device in series take their gate from the OTA's bias diode on ib_ota1 or ib_ota2 and carry half the tail current, because one half-width copy carried up to 6 % more than half. A copy of one input device with its gate on VCMI, the mirror diode copy with its degeneration, the branch device copy with its resistor and the pull-up copy follow. A small amplifier holds the pull-up copy's drain at VCM and drives the preset line. Its output must reach 0.33 V at ss, 1.08 V, 70 C, below a five-transistor stage's range, so both currents of its pair are mirrored to the output. A 0.38 pF Miller capacitor gives it at least 63 degrees of phase margin (runs by hand, not a bench). The two replicas add 1.1 to 2.1 uA over the corners (1.75 uA at tt) and are off in sleep.

cmfb_preset holds each OTA's inputs at VCMI and its outputs at VCM in the integration phase, sweeps the control node through the hierarchy, and reads the needed control voltage where the current holding the outputs crosses zero. With the branch replicas the difference is at most 1.40 mV at every corner (ff, 1.32 V, 0 C; 0.53 mV at tt) for OTA2 and for OTA1 with one and with four branches (row cmfb_preset_error, limit 5 mV). The planted fault that gives the OTA1 replica the whole tail current moves the figure to 152 mV at tt. The bench's first version closed a high-gain loop from the output common mode to the control node instead of sweeping it, and that loop did not converge at ss, 1.08 V, 0 C and settled on false solutions at ff, 1.32 V, 0 C, because the OTA's own gain from the control node to its outputs sits inside it. Holding the outputs and sweeping the control node has one solution at every point. The wake bench still reaches its CI cap. Its deck as signoff writes it for tt, 1.2 V, 27 C in audio mode was run by hand without the cap (schematic, 80 us, about 36 minutes of CPU, no stop): the reset was released 22.43 us after EN, and at every one of the 99 CLK edges after that the integrators' output common mode, read 1 ns before the edge, lay within 1.3 mV (first integrator) and 3.6 mV (second) of VCM. In EMG mode at tt the same kind of run (200 us, no stop) gave a wake time of 28.15 us, with both common modes within 2.9 mV of VCM at the 84 CLK edges after the reset. At ff, 1.32 V, 0 C in audio mode (80 us, no stop) it gave 20.52 us. There the second integrator's common mode read 18.3 mV below VCM at the first edge after the reset and settled within 5.1 mV in about eight edges, so that corner keeps less than 2 mV of margin at the release. The same deck at ss, 1.08 V, 0 C and ss, 1.08 V, 70 C stopped with "timestep too small" at 15.75 and 14.79 us, about 5 us after EN and still in the reset, so the wake at the slow corners has no figure. At ss, 1.08 V, 70 C the strobe chain's second stage was falling through the sharpening stage with steps of about 0.7 ns, the stop described under Cause of the stops. The ss, 1.08 V, 0 C stop came 10.5 ns after a CLK fall (12.2 ns at 70 C), in the same window, and was not examined further. As a first trial of the candidates, the ss, 1.08 V, 70 C deck was run to 40 us, about 26 cycles after EN, with 10 fF on the inner node of every sharpening stage, and again with 2 fF on every slow stage output. Both ran to the end, where the unchanged deck had stopped after five cycles. That is one draw of the rounding each, neither change is taken, and both would move the clock generator's edges, whose phi2d row has 1 ns of margin at that corner.

Whole-modulator transient at the flash strobe
---------------------------------------------

With default tolerances the whole-modulator transient stops with "Timestep too small" within the first few microseconds after EN rises, each time at a strobe edge or at phi2d, and the node named changes from run to run (vdd, vcm, refp, phi2_b, or none). A bench of the clock generator, the adder and the flash alone fails in the same way, while the clock generator and the adder with the flash replaced by its input capacitance run cleanly, so the cause lies in the 15 comparators regenerating at once. A plain NMOS StrongARM in place of the PMOS design failed the same way, and so did ideal resistors in place of the ladder. Gear integration with reltol 1e-4 ran the whole macro through the 18 us that were tried (tt), as it runs the flash's own benches, but at about 40 s of CPU for each audio cycle on this machine, about 15 times the plan's 1 to 3 s. The long transients therefore cannot finish in CI yet, and their rows stay open.

Simulation cost
---------------

At about 1100 transistors, mostly PSP 103 through OSDI, one Newton iteration of the whole macro costs about 10 ms, and the flash strobe adds many iterations per time point. The largest single cost is the flash (about 420 transistors). The first integrator bench leaves the flash out and keeps only its input capacitance on the adder node, since the flash is two stages away from the first integrator.

Settling bench at the slow corner
---------------------------------

int1_settle stopped with "timestep too small" at node refp on the sixteenth phi2d edge at ss, 1.08 V, 0 C. The bench drove the sixty DAC switch gates from behavioural sources that followed phi2d, and under trapezoidal integration the phase nodes rang from point to point until Newton failed. The bench now drives the DAC's select lines through 1 kOhm, so that the DAC's own kit-cell drivers move the switch gates, and it runs at Gear with trtol=1 at every corner. The row still misses at ss and ff (0.12 to 0.18 %, schematic). The error at the end of the window equals the error 1 us into the long phase within 0.04 %, so the miss is drift rather than settling: the bench holds v1 near -0.62 V (7.7 LSB) before its steps, where OTA1 has only about 37 dB of gain at ss, 1.08 V, 0 C, and the output common mode drifts about 0.2 mV/us while phi2 is held. A reltol of 1e-4, tried as a diagnostic only, left the ss figure at 0.128 %. With 10 pF of VDD decoupling at the DAC drivers the figures became 0.064 % at tt, 0.097 % at ss, 1.08 V, 0 C, 0.139 % at ss, 1.08 V, 70 C and 0.026 % at ff, 1.32 V, 0 C, which suggests that part of the earlier error came from the drivers' supply. Neither that nor the cause of the drift has been traced.

With the estimated wire loads in every block, int1_settle gives 0.083 % at tt and 0.161 % at ss, 1.08 V, 70 C (schematic), against 0.0635 % and 0.1405 % without them. The loads took 10.5 degrees of OTA1's audio phase margin at ss, 1.08 V, 0 C (71.4 to 60.9 degrees in ota1_ac), 9.5 of them from the gate lines that run from its branch switches out to the four output branches, about 24 fF on each mirror side in audio mode. That figure too is v1's drift through the bench's 10 us held phase, which is there without a step, and not settling error, so no settling miss is shown; the row stays open while the bench reads more than 0.1 %. With the branch-replica CMFB presets the last CI run gives 0.064 % at tt and 0.150 % at ss, 1.08 V, 70 C, and that figure has not been split into drift and settling again.

Logic output ripple
-------------------

With equal XSPICE gate delays every output of the control logic settled at its own logic depth and glitched on the way, and each change of a bridge output is a simulator breakpoint. The netlist writer now pads every shorter path to its gate's depth with inertial delays, so that all outputs switch once and together on each edge. In a 40-cycle run of the logic alone this cut the output switching instants from 18.4 to 1.6 per cycle and the time points from 17,828 to 6,464.

Time points while asleep
------------------------

The first whole macro took about 217 time points per microsecond while EN was low and the clock ran (20 us at tt, Gear, trtol=1), against 14 with the clock stopped. Only the output gates of the first clock generator saw EN, so its cross-coupled RC delay pair kept ramping on every clock edge in sleep. In the rebuilt clock generator EN low holds every phase stage, and only the control logic's clock buffer keeps running.

Clock generator delays
----------------------

Every delay is now a chain of long-channel inverters (0.3/0.15 um wide, 2 to 2.4 um long) that ends in a 0.5 um stage and a kit inverter, as the plan asks. A stage gives about 1.3, 1.7, 2.0 and 2.4 ns at l=2u (ff, 1.32 V, 0 C; tt; ss, 1.08 V, 0 C; ss, 1.08 V, 70 C), with edges of 1.5 to 3 ns, so the delays spread by a factor of 1.85 over the corners where the RC ramps spread by 1.66. The select time at ff and phi2d at ss, 1.08 V, 70 C therefore set the chain lengths, and both rows are met with 1.25 and 2.3 ns to spare. Each phase gate takes CLK beside its chain, so the phases drop at once on the opposite edge without a reset device in the chain. The first stage of a chain sees a sharp edge and gives only about half a stage delay, which left the first capture chain (one stage) 1.3 ns after the strobe at tt, less than the comparators' 2.3 ns at ss, 1.08 V, 0 C. The capture chain now has two stages (3.1 ns at tt, 3.7 ns at ss, 1.08 V, 0 C). With the chains the clock generator bench, which holds every analog block, takes 486 to 546 accepted time points per audio cycle over the corners.

Flash delayed strobe
--------------------

The first-cut flash still carried a delayed copy of its strobe, made by two long-channel inverters into a 4 um buffer, although no comparator device used it. Its slow edge through that buffer fell 25 to 34 ns after CLK, and the whole-macro runs at tt and in EMG mode and clkgen_edges at ss, 1.08 V, 70 C stopped with "timestep too small" (node vdd) exactly there. The chain is removed, and clkgen_edges then met every row at ss, 1.08 V, 70 C. The audio whole-macro run at tt still stops, now at 13.15 us, 11.15 us after EN rises. The bias generator's ready output rises 11.1 us after EN at tt, from a slow ramp through a Schmitt stage, and a Schmitt stage on a slow ramp is the same case that aborted the clock generator's first rebuild, so the ready stage was the first suspect. The same deck with the default solver in place of KLU ran through the ready edge to 14 us (see Solver and logic input bridges).

Rebuilt comparator at the fast corner
-------------------------------------

A first rebuild of the comparator (22 devices, no SR latch, no capacitors on the latch's source nodes) stopped the whole-macro run at ff, 1.32 V, 0 C with "timestep too small" at the first CLK rising edge after EN, where the comparators are reset. The first-cut comparator with the rebuilt clock generator, logic and DAC ran the same deck for 18 us without a stop. The first-cut comparator therefore stayed in the macro until the rebuild described under Flash without the set-reset latch. A later rebuild (a 22-device double-tail comparator with the same differential-difference input, 50 pF of VDD decoupling through 10 Ohm) was run outside the project but not landed, and it showed three things the next rebuild must meet. The comparator gates are about a quarter of the adder output's capacitance, and their capacitance falls about 20 % at ss, 1.08 V while the MIM capacitors rise 10 %, so alpha moves -6 to +10 % about tt and the outer trip points miss by 0.54 to 0.96 LSB at ss and ff, a quantizer gain error that a fixed ladder cannot track. Kickback shifted comparator 14's threshold about 0.1 LSB, so a +0.05 LSB overdrive read wrong at tt and ff at both tolerances. The first-cut ladder is scaled for an alpha of 0.143, not the 0.137 that adder_alpha's row text names.

Simulation cost of the whole macro
----------------------------------

A 30 us run at tt of the whole macro with the rebuilt clock generator, logic and DAC, and with the comparator rebuild that was not landed, cost about 420 time points per audio cycle at 5.5 Newton iterations each and 10.8 ms per iteration, about 25 s of CPU per cycle. The landed macro costs about the same per cycle (README, Simulation cost). Between edges the run steps at about 3 points per 100 ns, so the idle fault is gone. Almost every time point falls in the first 10 ns after CLK rises (about 145) and in the 35 ns after CLK falls (about 255), where the phases, the strobe, the capture, phi2d and the comparators' regeneration each start a burst of small steps. A single fast kit inverter edge already costs about 60 time points at Gear and trtol=1. The budget of 6 s per cycle therefore needs fewer devices per Newton iteration and fewer separate edge bursts per cycle, not only clean edges.

With the chain delays, a tt cycle of clkgen_edges (every analog block, no logic) takes about 531 accepted time points at 5.4 Newton iterations each. About 59 fall in the 2 ns after CLK rises, 62 at phi1 rising, 36 while the chains recover 10 to 20 ns after CLK rises, 60 as CLK falls, about 150 from phi2 to capture (3 to 13 ns after CLK falls) and 57 at phi2d. The rest of the 954 ns period takes about 25. The comparators regenerate in steps of 10 to 20 ps for about 1.5 ns, and each kit-gate edge costs 10 to 20 points before the step grows again. The devices split as follows: DAC 334 transistors (22 per unit element, 14 of them in the switch drivers), flash 310, OTA1 101, clock generator 98, OTA2 38, adder 36, bias 31 and the integrators' switches 34.

Stops with timestep too small
-----------------------------

The whole-macro runs, clkgen_edges and power stop with "timestep too small" in some runs and not in others, and nearly every stop comes just as one of the clock generator's RC-ramp receivers leaves its rail: the phi2d ramp (about 25 ns after CLK falls at tt, 33 ns at ss, 1.08 V, 0 C) or the strobe and capture ramps (10 to 13 ns). By then the simulator has grown its step to 2 to 2.6 ns along the smooth ramp. In a tt run that stopped at 16.7151 us, all 16 earlier phi2d crossings had taken the same 2.5 ns step and passed. Once the first step over the crossing fails, every shorter step fails too. Allowing 5 or 40 Newton iterations per step gave the same stop with the same iteration counts, so in those runs the steps were cut by the truncation error, not by a Newton failure. A tenfold tighter reltol, or a stop and resume every 0.1 us, ran the same decks through (diagnostics only).

The stop depends on the bench's 1 Ohm supply. clkgen_edges at ss, 1.08 V, 0 C stopped at the phi2d edge in four runs out of four with 1 Ohm (the landed circuit, a sharpened phi2d buffer, the flash's decoupling as an ideal capacitor, and no flash decoupling), and ran all its 20 cycles with 1 mOhm. With the ramp receivers alone on an ideal separate supply, five runs showed no stop at a ramp. VDD decoupling in the clock generator (20 pF), the DAC drivers (10 pF) and the flash (97 pF), an RC-filtered supply for the receivers and 50 fF on the receiver outputs did not cure it (the cause is given under Cause of the stops). The clock generator now takes its delays from inverter chains (see Clock generator delays). The first chain version still stopped clkgen_edges at ss, 1.08 V, 70 C (14.79 us, node vdd), 11 ns after CLK fell, as the strobe chain's second stage output fell through the 0.5 um sharpening stage. That output had been kicked 0.15 V above vdd by the gate-drain capacitance of its 2.2 um long driver, and the simulator crossed its fall in steps of 0.5 to 0.6 ns. A node of a few femtofarads holds less charge than ngspice's default chgtol (1e-14 C), so the truncation error does not limit the step on such nodes. In the failing steps the kit's resistors reported voltages beyond their model's vmax, so Newton diverged rather than converging slowly. The version that landed (longer non-overlap stages, a two-stage capture chain) ran clkgen_edges through its 20 cycles at all four corners, and 8 us of tran_audio at both ss corners without a stop. The long runs still stop, less often and now at one place. The 256-cycle tran_audio runs by hand stopped at 196.9 us at tt, 106.3 us at ss, 1.08 V, 0 C and 56.76 us at ss, 1.08 V, 70 C, and wake at tt at 55.80 us (audio) and 127.8 us (EMG). Every one came within 1.5 ns before the strobe would rise, with the flash still in reset, and in the case examined (below) the strobe chain's last slow stage was falling through the 0.5 um sharpening stage. The same tran_audio with the three VDD decaps as ideal capacitors stops at 8.118 us, after about 4 minutes of CPU, which makes a short case to study. In that case the step shrinks to ngspice's minimum (1e-18 s) and its last cut is the one taken for a Newton failure, and 100 Newton iterations per step in place of 10 stop it at the same instant, so Newton fails even where every capacitor holds its node. The same deck on a 1 mOhm supply ran through.

Cause of the stops
------------------

A stop begins with one time step that holds a whole switching cascade, and it becomes fatal because the simulator retries from a solution that is no longer a number. This was found by running ngspice under gdb with a breakpoint on the entry of the kit's compiled PSP model (``eval_0`` in psp103.osdi), which logged the solution vector that each Newton iteration starts from, together with the time of the step being tried.

Two stops were traced, both at tt, 1.2 V, 27 C on the schematic:

- flash_decide's first bisection run, which stops at 0.9625 us. Along the strobe chain's ramp the step had grown to 0.41 ns. Within that one step the Newton iterations carry the sharpening stage, the strobe, the flash's strobe buffer and the comparator tails through their edges (iterations 1 to 8), and at iteration 9 the fifteen latches start to regenerate inside the same step. A latch output jumps to 952 V, another node reaches 1e12 V, and at iteration 20 most unknowns are no longer finite.
- The flash_decide circuit run as one 33-cycle transient with a 100 ns maximum step, which stops at the CLK falling edge at 4.768 us. After landing on the edge's breakpoint the simulator tried a 10 ns step, a tenth of the step before it, across the whole 1 ns edge. The iterations wandered between 2 and 200 V for 80 iterations, reached 3 kV at a latch output, and then overflowed to non-finite values at iteration 84.

In both cases every later attempt, each one eighth of the step before, starts from those non-finite values and fails after 101 iterations, down to the minimum step. The logged start of each retry is the last iterate of the failed attempt, not the last accepted solution, so a single Newton failure that overflows can never be recovered. The OSDI load routine of a public ngspice source (read, not necessarily the build installed here) evaluates every OSDI device at the last iterate and has no predictor, which agrees with the trace. The kit's PSP 103.6 source has no ``$limit`` on any junction or gate voltage, so nothing keeps an iterate within the rails. "Trouble with node vdd" names only the first unknown that is not finite.

The outcome of the fatal step is decided by rounding. Twelve copies of flash_decide's deck that differed only in the clock source resistance, by steps of 1e-9 of its value, were run. Six stopped at the same instant and six ran on, and one of each, compared point by point, agreed within 5 nV on every unknown up to that instant. That is why the same deck stops on one machine and runs on another.

The traces show no node without capacitance and no model current that jumps. The iterations diverge because one step holds several edges and a regeneration. None of the options tried removed the stops: 200 Newton iterations per step and gmin 1e-15 on flash_decide's deck, reltol 1e-4 and chgtol 1e-16 on the stress deck with the 100 ns step, and rshunt 1e12 on twelve copies of flash_decide's deck, one of which stopped. What the circuit and the benches decide is whether a step ever spans a cascade that ends in the latches' regeneration. Steps grow along the slow ramps of the strobe, capture and phi2d chains and through the quiet part of a cycle, and the sharpening stages then switch within one step. No fix is taken yet. The candidates are a strobe path whose last edge is slow enough for the truncation error to shorten the step before the latches regenerate, and benches that hold the step short through the window in which the strobe can rise. Either must be shown on a stress run of many strobes, because a single run only shows one draw of the rounding. A stress deck of the flash_decide circuit with a sine input at tt stopped in 2 of 12 runs of 33 cycles (20 ns maximum step), and in 4 of 6 with a 100 ns maximum step.

During the supply ramp of clkgen_edges, with EN rising with the supply, the strobe followed vdd and the comparators, whose inputs are exactly balanced there, stayed undecided until the run stopped. The bench now raises EN once the supply is up, and the start with EN held high is left to bias_start.

Trials against the stops, and the strobe guard
----------------------------------------------

The candidates were tried on a stress deck: flash_decide's circuit (clock generator, adder, flash and its capture loads, on the bench's 1 Ohm supply) with a sine input that walks the adder output across the comparators, 33 audio cycles, at the bench options. Copies differ only by 1e-9 in the clock source resistance, so each is another draw of the rounding. All runs are schematic, by hand with ngspice.

- With the 100 ns maximum step of the whole-macro benches, at tt, 1.2 V, 27 C, 7 of 7 copies stopped at the same CLK falling edge (11.444 us). Landing on a clock-edge breakpoint, ngspice takes a tenth of the step before it as its next step, so a 100 ns step is followed by a 10 ns one across the clock generator's whole cascade. With a 20 ns maximum step, 0 of 8 stopped at tt.
- At ss, 1.08 V, 0 C and 20 ns, 3 of 8 copies stopped, each 10.5 ns after a CLK fall, as the strobe chain fired.
- 10 fF on the inner node of every sharpening stage (a node of a few femtofarads, below ngspice's charge tolerance): 2 of 7 stopped at 100 ns. clkgen_edges then stopped at ff, 1.32 V, 0 C at a CLK fall (3.338 us, and 4.292 us with a 50 ns step), and phi2d moved to 41.11 ns at ss, 1.08 V, 70 C, over its 40 ns limit. Not taken.
- Junction diodes of the kit (dantenna, dpantenna) from each latch node to the rails, as clamps with the limiting that built-in diodes have: three cycles took more than ten minutes, against under a minute for six without them. The kit's diode models carry about 0.2 MOhm of series resistance and a 0.7 us transit time. Not taken.
- The flash's last strobe buffer stage at a quarter of its width, for a slower strobe edge: 1 of 8 stopped at ss, 1.08 V, 0 C. Not taken.
- A guard in the bench, which shortens the step only while the strobe chain fires: a B source reads the chain's last slow node (s2) and drives 1 pF with a Gaussian of s2, gated off while CLK is high. It draws no current from the circuit. Centred at half the supply (width 0.06 of it), 0 of 8 stopped at ss, 1.08 V, 0 C, at 6.7 % more Newton iterations. At tt that guard peaked 0.6 ns before the strobe, because the sharpening stage's threshold lies near 0.3 of the supply, so it was moved to 0.4 of the supply (width 0.1 of it): 0 of 4 stopped at each of the four corners (16 copies), at 5 % more iterations than the unguarded deck at ss, 1.08 V, 0 C.

The benches now carry the second guard (ankora_options.spice), instantiated in every bench that holds the clock generator and the flash, and the whole-macro benches and clkgen_edges step at most 20 ns. adder_alpha and flash_dc drive the strobe from a source, hold no clock generator and keep their 50 ns step. This is a measure in the benches against a numerical failure, not a change of the circuit: anyone who simulates the macro with ngspice and the kit's OSDI models needs the same guard and maximum step. The circuit's own fix would be a strobe path whose edges sharpen gradually, so that the truncation error of each stage shortens the step before the next one switches, and it is not built. With the guard and the 20 ns step, the landing's benches ran through where they had stopped (signoff sim, schematic): flash_decide at tt, 1.2 V, 27 C (no wrong decision, 1.09 ns) and at the other three corners, clkgen_edges at all four corners with every edge time unchanged to 0.01 ns and 589 to 632 time points per cycle (527 to 583 before), and the wake bench at ss, 1.08 V, 0 C (25.29 us audio, 31.97 us EMG) and ss, 1.08 V, 70 C (23.38 us, 28.15 us), which had stopped about 5 us after EN. The guard removes the stops seen at the strobe in these draws; it cannot prove that no other step will ever diverge, so every long run still reports a stop as a failure.

Stops at the ready detector and during the supply ramp
-------------------------------------------------------

The first CI run with the strobe guard and the 20 ns step (schematic, every bench at its 10-minute cap) showed three new stops at tt, 1.2 V, 27 C, each reproduced by running the deck that signoff wrote with ngspice directly and a raw file of the nodes nearby:

- wake in EMG mode stopped at 21.16 us, 11.2 us after EN, in the quiet part of phi2. The bias generator's ready ramp (rr) had reached the Schmitt stage's upper threshold (0.747 V) and ready_b had begun to fall. The ramp rises at about 60 mV/us, so the step had grown to the 20 ns maximum, and the Schmitt stage, a latch whose unloaded nodes regenerate in a fraction of a nanosecond, flipped inside one step. Newton diverged and no retry recovered (Cause of the stops). The power bench with a guard on the latch nodes stopped at the same event, 11.16 us after its EN.
- bias_start stopped at 6.22 us, with the supply ramp at 0.75 V, as the comparators decided. The strobe guard's window was set from the nominal supply, so at 0.75 V it sat away from the strobe chain's threshold.
- power stopped at 0.51 us, at the comparators' decision after the first strobe that followed EN. The same deck ran past that point without the guard, and also with a 100 ns maximum step, each one draw of the rounding.

The Schmitt stage now carries 0.49 pF on ready_b (a cap_cmim), which spreads its flip over about 0.1 us. With 1 pF the EMG wake deck that had stopped ran through the flip in 33 steps of 1.2 to 8.5 ns, and on to its end. The strobe guard now centres its window on 0.4 of the supply node's voltage rather than of the nominal supply, so it stays on the threshold while the supply ramps. With these two changes bias_start ran through at tt (27.66 us) and all eight wake runs ran through (signoff sim, full configuration).

The power bench, whose logic is kit cells, then stopped at 12.26 us, again at the ready flip. The whole raw file of the failing run shows why. Along the slowed flip ready_b falls almost linearly, so the truncation error lets the step grow to its 20 ns maximum, and the inverter after ready_b, the inverters and flip-flops behind it all switch inside the one step in which ready_b passes the inverter's threshold. Two inverters added after the first, so that ready reaches the flip-flops with a sharp edge, changed nothing (12.27 us). A second guard in the benches now reads ready_b and holds the step to about a nanosecond while it passes half the supply. With it the power bench ran through the ready edge and stopped later, at 17.17 us, 0.3 ns after a CLK rising edge during the wake count, which has not been traced. These changes remove the stops seen in these draws without proving that no other step will diverge. The CI run that followed stopped clkgen_edges at ff, 1.32 V, 0 C at 3.338 us, the instant at which an earlier trial had stopped it too. Its supply ramp ends before EN rises, so its guard now reads a fixed node at the nominal supply, which gives the same guard as before the change.

Solver and logic input bridges
------------------------------

Runs with KLU, or with one threshold at vdd/2 in the logic's input bridges, often went to about 8 Newton iterations per accepted time point, against about 4 in healthy runs. An 8 us tt run (EN at 0.5 us) with one threshold took 8.5 iterations per point and stopped at the phi2d edge, and the same deck with a band from 0.35 to 0.65 of vdd ran through at 3.9. A 14 us tt run of the previous macro took 8.0 with KLU and stopped near the bias ready edge, and 4.0 with the default solver, running through. The input bridges now switch on the band, so that a comparator output still resolving near vdd/2 no longer toggles the logic from one Newton iteration to the next, and the whole-macro options use the default solver. Neither change removes the stops at the ramp receivers: a 256-cycle tt run with both went to 8.2 iterations per point and stopped at the phi2d edge 20.4 us after EN.

Flash without the set-reset latch
---------------------------------

Each comparator keeps the first-cut core (differential-difference PMOS inputs switched at their drains, cross-coupled latch, resets) and gives its decision through two kit inverters from one latch node, with a spare inverter balancing the other. The control logic captures the decisions on its capture edge, so the set-reset latch and its buffers are gone and the flash has 310 transistors instead of 430. The set-reset latch's NAND stack nodes had floated to -0.15 V between decisions. With the first-cut inputs (5/0.5 um) the decision took 6.5 ns at ss, 1.08 V, 0 C, because inputs only 0.48 V below vdd charged 37.5 fF source-node capacitors with a few microamperes. Inputs of the same area at four times the width-to-length ratio (10/0.25 um) and 10 fF capacitors bring it to 2.3 ns. With comp driven straight from one latch node, its load shifted the thresholds by about 0.05 LSB at tt, and more at ff, and the balanced pair of inverters removes the shift at tt.

The thresholds still miss at the slow and fast corners (flash_dc, flash_decide). The input pairs of comparator 14 are in weak inversion at ss, 1.08 V, so a millivolt of difference between the common modes of the adder output and the ladder taps moves its threshold by about 3 % of the tap voltage, and the strobe kicks that difference to -28 mV for about 0.3 ns on top of a static -2.2 mV. Resizing the tap capacitors balances only one corner. Alpha runs from 0.128 (ff) to 0.149 (ss) because the comparator gates are a large share of the adder output's capacitance and their capacitance falls at ss, which alone leaves about 0.5 LSB at the outer trip points. At ss, 1.08 V, 0 C the strobe also comes before the adder output has settled (gain 0.144 through the strobe, against 0.1486 from adder_alpha).

Power window
------------

The power bench first found its window in the deck's control language. It now writes the four source powers, CLK and rst, and the tested post finds the falling edge of rst and averages over 8 cycles from 2 cycles later, on a run that raises EN at 0.5 us. With the logic as kit cells the whole macro costs about 80 s of CPU per audio cycle on the shared machine, and the run needs about 41 cycles, so it cannot finish within its 10-minute cap.

Trip points in flash_decide
---------------------------

flash_decide finds the trip points of comparators 7 and 14 before it judges the cases. It bisects both over eight short transients in the same ngspice run, each from its own operating point and each of three strobes: a warm-up strobe at 7.5 LSB, then comparator 7's midpoint and comparator 14's. The brackets start at the nominal threshold plus and minus 1 LSB, so eight steps leave each trip point within 1/256 LSB. The control block reads each decision late in its strobe and narrows that comparator's bracket before the next run. The sixteen cases then run two to a transient, comparator 7's and comparator 14's after a warm-up strobe, and eight more transients repeat them at the tight options on the same mismatch sample.

The input sources are PWL sources, and the control block sets both point lists with ``alter @vup[pwl]`` and ``alter @vun[pwl]`` before each run. Each input changes over 1 ns a quarter period before its strobe, in phi1, so that it reaches the adder while it samples, as any input would. An earlier deck ran everything as one transient, stopped it late in each strobe and again in the next phi1 to alter two DC sources, and resumed it. That transient stopped with "timestep too small" (node vdd) at a CLK falling edge at ff, 1.32 V, 0 C after nine strobes, while a plain deck with the same input sequence as one PWL ran through, so no run resumes a stopped transient any more. The sixteen cases as one transient then stopped in the same way at the CLK falling edge before the fifteenth strobe, also at ff, 1.32 V, 0 C, after eight three-strobe bisection runs had run through, so the cases now go two to a run as well. The paired deck runs through at ss, 1.08 V, 0 C, ss, 1.08 V, 70 C and ff, 1.32 V, 0 C (signoff sim, schematic), but at tt, 1.2 V, 27 C it stops in its first bisection run at 0.963 us, 9 ns after the first CLK fall, as the warm-up strobe rises ("timestep too small", node vdd). That is the same stop at a strobe as in the long whole-macro runs, and its cause is traced under Cause of the stops. No fix is taken yet.

``reset`` restores the deck's own options and sources, so ``option trtol=0.1`` and both PWL lists must come after it. The earlier deck set the option first, so its second run kept trtol=1 and only cut the maximum step to 10 ns.

A run that ends early prints an error and writes no file, and the runs after it are not made, so the post gives no figure. The post replays the bisection from the waveforms of the eight step runs, one file each, and reads the cases from the sixteen case runs. It stops when an input lies more than 0.002 LSB from the midpoint that the decisions before it call for, or from its case, so a deck and a post that disagree give no figure. A bisection strobe left undecided counts as above in both, because its input can only lie at the trip point within the latch's resolution.

Both outputs of a comparator rest high while the strobe is low, and the losing one falls (sp<k> for an input above the threshold, comp<k> for one below). The moment of decision, at which the common-mode difference is read, is therefore the last falling crossing of half the supply by the output that falls, and the decision time is the later of the two outputs settling within 10 % of its final rail.

Whole-macro runs in CI
----------------------

With the RC-ramp clock generator, every tran_audio and tran_emg run of a whole CI run that did not reach its cap stopped at a ramp receiver, after 8.1 to 9.2 Newton iterations per time point, as did five of the eight wake runs and bias_start at both ss corners. With the chain clock generator every tran_audio, tran_emg, wake, bias_start and power run of the last CI run reached its 10-minute cap, and the only stop was flash_decide at ss, 1.08 V, 70 C, 2.87 us into its calibration run (node vdd).

Comparator 14 over the corners
------------------------------

With the chain clock generator every wrong decision in flash_decide is comparator 14's (6 cases at ss, 1.08 V, 0 C, 4 at ss, 1.08 V, 70 C, 2 at ff, 1.32 V, 0 C, none at tt), while comparator 7 is right in every case, and the worst decision takes 2.15 ns. The bench first took the adder's gain across the whole range, but at the slow corners the gain is 0.146 about comparator 7 and 0.158 about comparator 14, so a +0.05 LSB case at comparator 14 was applied as -0.012 LSB and the overdrive check stopped the run. The bench then calibrated each tested comparator on its own pair of strobes, until the bisection replaced the calibration (Trip points in flash_decide).

Two effects move comparator 14's threshold. The strobe kicks the adder outputs by about -55 mV in common mode, recovering within 0.5 ns, and the ladder taps by about -35 mV with -12 mV left after 1 ns. Comparator 14's input gates sit 78 mV apart at the end of the scale, in weak inversion at ss, so that common-mode difference becomes a differential error of about 1.7 times itself. The fourteen comparators that have already decided, all the same way at the end of the scale, also kick the adder output difference by up to 8 mV (0.75 LSB) while comparator 14 is still deciding. Four times the tap decoupling cut the tap kick to -14 mV but did not cure ss, 1.08 V, 70 C.

A trial with four 7.3 fF neutralising capacitors per comparator (each input device's drain to the opposite input and tap) held comparator 14's overdrive within 2 mV through the decision, against a 17 mV swing before, and with the tap decoupling cut to 8.6 fF it gave no wrong decision at ss, 1.08 V, 70 C and ff, 1.32 V, 0 C. It was not taken into the macro. The capacitors add about 110 fF to each adder output, which moved adder_alpha to 0.119 at ff, below its 0.123 limit, and its runs of flash_decide at ss, 1.08 V, 0 C and tt stopped with "timestep too small" before they finished. The matched kicks are a balance that holds only where it was tuned. Input pairs with real common-mode rejection would not depend on it, and they are untried.

DWA select in the logic model
-----------------------------

The first tran_audio run that went past the wake (tt, by hand without the cap, 204 cycles before it stopped at a strobe) converted for ten cycles after the reset, with codes of 9 to 11 following the tone and each step of v1 matching the input less the code. In the eleventh cycle the DAC took 7 units for a code of 11, the loop lost its feedback, and v1 and v2 ran to the rails. The comparator outputs were full-rail at the capture edge, the captured code was right, and the control logic alone, driven with the same codes, gave the right select lines. In the whole macro the XSPICE gates left five select lines at 0 after the pointer moved to 10, and they never recovered. The gates and the padding delays used inertial delays, which cancel a pending output change when an input changes back. The suspected cause is such a cancellation undone or lost in the event backup that follows every rejected analog step, which leaves a net at a value that its inputs no longer give. The logic netlist now uses transport delays, and the same deck then converted through 22 cycles after the reset (as far as it was run, 48 us) with every select window matching its code and the DWA pointer, and v1 within 0.06 V.

StrongARM flash and its threshold taps
--------------------------------------

The flash is now fifteen StrongARM latches (clocked tail, a differential-difference input of four devices, a cross-coupled pair, and resets that return every internal node to a rail). Each comparator weighs the adder output pair against its own pair of threshold taps, so its threshold moves with any common-mode difference between the adder output and the taps at the moment of decision. Several designs were tried in a scratch bench of the adder and the flash with the phases from sources, each comparator's trip point found by bisection over strobes. The figures below come from that bench (schematic), not from the project's benches.

A first cut with NMOS inputs on the old resistive ladder, taps decoupled to ground, was not pursued, because the floating adder output takes the strobe's kick and the taps do not. The taps were instead made scaled copies of the adder output node: each tap is a capacitor whose top plate is reset with the adder's and whose bottom plate moves from a ladder node to VCM when phi2 rises, so that it takes the adder's attenuation and, in principle, its kick. With NMOS inputs at the 0.6 V common mode, comparator 14 still tripped 0.95 LSB low and comparator 0 0.88 LSB high at tt, with an error that grew linearly from the middle of the scale. Equalising switches between the latch's source nodes, neutralising capacitors, slower integration, a tail enabled from phi2 and a preamplifier ahead of each latch each changed it by less than half. The cause was a static common-mode difference of 4 to 7 mV between the adder output and the taps just before the strobe: the ladder's 75 units put its middle tap half a unit off VCM, the taps' minimum reset switches injected more charge for their size than the adder's, and the strobe's kick left the two nodes unequal. Inputs pulled down into weak inversion by that kick turned the difference into up to a whole LSB at the ends of the scale.

Splitting the adder into fifteen slices, each with its own threshold capacitors so that every comparator sees a single differential input at one common mode, removed the common-mode difference but coupled the comparators through the shared bottom plates. Each comparator that decided kicked the bottom plates, which the VCM switches cannot hold during the strobe, and comparator 14 tripped 0.96 LSB high at tt. That design was dropped.

The flash that landed has PMOS inputs with the adder outputs and the taps reset to 0 V, so the inputs have the full supply of gate drive at every corner and a millivolt of common-mode difference moves comparator 14 by about a tenth of a millivolt. The ladder has 74 equal units, so that its middle tap sits on VCM, and the tap capacitor is 1.3 % smaller to make up for the wider step. With the taps' bottom-plate switches and wires sized loosely, the trip points were still 0.13 to 0.23 LSB off at the ends of the scale. Scaling every part of a tap from the adder (capacitor, top-plate wire, bottom-plate switches and wire, each two fifteenths of the adder's) brought comparators 0 and 14 within 0.10 LSB at all four corners.

The adder's bottom plates did not reach VCM before the strobe at ss, 1.08 V, 0 C, where the NMOS switches have only 0.48 V of gate drive at VCM, and the adder output was 2.8 % short against the taps. The PMOS halves of the VCM switches are now three times (input branch) and twice (integrator branches) as wide.

Comparator reset kick and the ladder
------------------------------------

With the PMOS latches, each comparator's reset pulls its tail node and both drains to 0 V as the strobe falls, and the input gates follow through their gate capacitance. The floating adder outputs and the taps fell from about +0.2 V to -0.6 V, well past the reset switches' junctions, and stayed there until phi1 reset them. The taps' bottom plates, which then moved from VCM to the ladder, dragged every ladder node to about 0 V, and the ladder, at 237 kohm, took several hundred nanoseconds to recover, so its nodes were still 2 to 6 mV short when the next phi2 began. The top plates of the adder and of the taps are now reset by the clock buffer's output, which rises with the strobe's fall and falls on CLK falling, ahead of phi1 and the adder's delayed bottom-plate phase, so the kick goes to ground. Each tap's bottom plate sits on VCM except through phi1, so it never reaches the ladder while its top plate moves, and the ladder sees only its own share of the switch charge.

flash_decide, with the clock generator, the adder and the flash, stopped with "timestep too small" (node vdd) at a CLK falling edge within five to seven cycles at every corner, each time right after a step of about 95 ns through the quiet end of phi1. The same deck ran through with a 20 ns maximum step, with 1 fF on every slow clock-generator stage output, or on a 10 mOhm supply, but not with 0.5 fF (see Cause of the stops). The bench now holds the maximum step to 20 ns, and the stop stays with the other stops of the whole-macro runs (Stops with timestep too small). With the bisection split into separate runs, the transient of the sixteen cases at the bench options still stops at ff, 1.32 V, 0 C with "timestep too small" (node vdd) at 14.305 us, the CLK falling edge that starts its fifteenth strobe (comparator 14 at +1 LSB about its nominal threshold), after all eight bisection runs have ended. The same bench runs through at tt, 1.2 V, 27 C.

Unknown outputs in the logic testbench
--------------------------------------

The reset test counts any unknown or floating output of the control logic as a failure. In Icarus 13, ``if ($isunknown({a, b}))`` took its branch even when every bit was 0 or 1, so the first version of the check failed on a clean design. The testbench now reduces the outputs with XOR and compares the result with ``1'bx`` by case equality, which is unknown exactly when some bit is.

Clock period of the logic synthesis
-----------------------------------

OpenROAD-flow-scripts read the clock period as 0 from the flow's constraints, whose two clocks are CLK and the capture edge, so ABC would have mapped without a delay target. The flow sets ABC's target to 15 ns, the COMP to SEL budget, which is the tightest path of the logic. The netlist came out the same either way, and the routed design is timed by OpenSTA against the constraints themselves at both Liberty corners.

Comparator offset under mismatch
--------------------------------

The model bench measures the flash's trip points in each mismatch sample, and under the kit's mismatch models they lie 1.6 to 4.2 LSB from their thresholds (worst comparator in each run), where flash_dc, which runs without mismatch, reads at most 3/16 LSB. Up to 48 of the bench's 81 strobes decided with bubbles. The comparator's input devices are 2.5 um2 each, about 0.2 LSB of offset on their own. Where the rest comes from has not been traced. The likely place is the latch, whose cross-coupled pair and reset devices are 0.13 um long, because the inputs, with their gates near 0 V, have little gain with which to divide its mismatch down. With the trip points set back to nominal, the same model parameters give 77.9 to 80.2 dB in audio mode against 69.83 to 75.54 dB, so the offset costs 3 to 10 dB and is why sample 4 misses 70 dB at both ss corners. The comparator is not resized yet. A resize must keep the 3 ns decision at ss, 1.08 V, 0 C and the kick balance of the taps, and flash_decide and flash_dc then need a run at every corner.
