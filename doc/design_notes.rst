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

The bias generator's first replicas were 2 um by 2 um devices, not copies of the OTA pull-ups, and would have preset the CMFB capacitors to a control voltage that puts the output common mode off VCM. They are now exact copies (OTA1 1/6 um at 0.95 uA, OTA2 1/4 um at 1.0 uA).

Whole-modulator transient at the flash strobe
---------------------------------------------

With default tolerances the whole-modulator transient stops with "Timestep too small" within the first few microseconds after EN rises, each time at a strobe edge or at phi2d, and the node named changes from run to run (vdd, vcm, refp, phi2_b, or none). A bench of the clock generator, the adder and the flash alone fails in the same way, while the clock generator and the adder with the flash replaced by its input capacitance run cleanly, so the cause lies in the 15 comparators regenerating at once. A plain NMOS StrongARM in place of the PMOS design failed the same way, and so did ideal resistors in place of the ladder. Gear integration with reltol 1e-4 ran the whole macro through the 18 us that were tried (tt), as it runs the flash's own benches, but at about 40 s of CPU for each audio cycle on this machine, about 15 times the plan's 1 to 3 s. The long transients therefore cannot finish in CI yet, and their rows stay open.

Simulation cost
---------------

At about 1100 transistors, mostly PSP 103 through OSDI, one Newton iteration of the whole macro costs about 10 ms, and the flash strobe adds many iterations per time point. The largest single cost is the flash (about 420 transistors). The first integrator bench leaves the flash out and keeps only its input capacitance on the adder node, since the flash is two stages away from the first integrator.

Settling bench at the slow corner
---------------------------------

int1_settle stopped with "timestep too small" at node refp on the sixteenth phi2d edge at ss, 1.08 V, 0 C. The bench drove the sixty DAC switch gates from behavioural sources that followed phi2d, and under trapezoidal integration the phase nodes rang from point to point until Newton failed. The bench now drives the DAC's select lines through 1 kOhm, so that the DAC's own kit-cell drivers move the switch gates, and it runs at Gear with trtol=1 at every corner. The row still misses at ss and ff (0.12 to 0.18 %, schematic). The error at the end of the window equals the error 1 us into the long phase within 0.04 %, so the miss is drift rather than settling: the bench holds v1 near -0.62 V (7.7 LSB) before its steps, where OTA1 has only about 37 dB of gain at ss, 1.08 V, 0 C, and the output common mode drifts about 0.2 mV/us while phi2 is held. A reltol of 1e-4, tried as a diagnostic only, left the ss figure at 0.128 %.

Logic output ripple
-------------------

With equal XSPICE gate delays every output of the control logic settled at its own logic depth and glitched on the way, and each change of a bridge output is a simulator breakpoint. The netlist writer now pads every shorter path to its gate's depth with inertial delays, so that all outputs switch once and together on each edge. In a 40-cycle run of the logic alone this cut the output switching instants from 18.4 to 1.6 per cycle and the time points from 17,828 to 6,464.

Time points while asleep
------------------------

The first whole macro took about 217 time points per microsecond while EN was low and the clock ran (20 us at tt, Gear, trtol=1), against 14 with the clock stopped. Only the output gates of the first clock generator saw EN, so its cross-coupled RC delay pair kept ramping on every clock edge in sleep. In the rebuilt clock generator EN low holds every phase stage, and only the control logic's clock buffer keeps running.

Clock generator delays
----------------------

The plan asks for inverter-chain delays. Four long-channel inverter stages (0.3/2 um PMOS, 0.15/2 um NMOS) give 5.4 ns at tt and 4.2 to 8.4 ns over the corners, but add about 100 time points per edge at Gear and trtol=1, against about 63 for an RC ramp into one kit inverter, and the whole macro already spends most of its time points on edges. A first rebuild used RC ramps into Schmitt stages; the positive feedback of each Schmitt stage snapped inside the long time steps that the smooth ramp allows, and the whole-macro runs then aborted. Each delay is now an RC ramp received by a small kit inverter (sg13g2_inv_1) and emptied at once by an NMOS on the opposite clock edge. The slow edge therefore reaches only that one small inverter, and the large phase and strobe buffers see clean edges. This departs from the plan's inverter chains and stays open until a chain of equal cost is found.

Flash delayed strobe
--------------------

The first-cut flash still carried a delayed copy of its strobe, made by two long-channel inverters into a 4 um buffer, although no comparator device used it. Its slow edge through that buffer fell 25 to 34 ns after CLK, and the whole-macro runs at tt and in EMG mode and clkgen_edges at ss, 1.08 V, 70 C stopped with "timestep too small" (node vdd) exactly there. The chain is removed, and clkgen_edges then met every row at ss, 1.08 V, 70 C. The audio whole-macro run at tt still stops, now at 13.15 us, 11.15 us after EN rises. The bias generator's ready output rises 11.1 us after EN at tt, from a slow ramp through a Schmitt stage, and a Schmitt stage on a slow ramp is the same case that aborted the clock generator's first rebuild, so the ready stage is the first suspect. That fault is not found yet.

Rebuilt comparator at the fast corner
-------------------------------------

A first rebuild of the comparator (22 devices, no SR latch, no capacitors on the latch's source nodes) stopped the whole-macro run at ff, 1.32 V, 0 C with "timestep too small" at the first CLK rising edge after EN, where the comparators are reset. The first-cut comparator with the rebuilt clock generator, logic and DAC ran the same deck for 18 us without a stop. The first-cut comparator therefore stays in the macro. Its SR latch holds the decision until the next strobe, which the capture flip-flops in the control logic also accept. The rebuild and its bench flash_decide are not finished. A later rebuild (a 22-device double-tail comparator with the same differential-difference input, 50 pF of VDD decoupling through 10 Ohm) was run outside the project but not landed, and it showed three things the next rebuild must meet. The comparator gates are about a quarter of the adder output's capacitance, and their capacitance falls about 20 % at ss, 1.08 V while the MIM capacitors rise 10 %, so alpha moves -6 to +10 % about tt and the outer trip points miss by 0.54 to 0.96 LSB at ss and ff, a quantizer gain error that a fixed ladder cannot track. Kickback shifted comparator 14's threshold about 0.1 LSB, so a +0.05 LSB overdrive read wrong at tt and ff at both tolerances. The first-cut ladder is scaled for an alpha of 0.143, not the 0.137 that adder_alpha's row text names.

Simulation cost of the whole macro
----------------------------------

A 30 us run at tt of the whole macro with the rebuilt clock generator, logic and DAC, and with the comparator rebuild that was not landed, cost about 420 time points per audio cycle at 5.5 Newton iterations each and 10.8 ms per iteration, about 25 s of CPU per cycle. The landed macro costs about the same per cycle (README, Simulation cost). Between edges the run steps at about 3 points per 100 ns, so the idle fault is gone. Almost every time point falls in the first 10 ns after CLK rises (about 145) and in the 35 ns after CLK falls (about 255), where the phases, the strobe, the capture, phi2d and the comparators' regeneration each start a burst of small steps. A single fast kit inverter edge already costs about 60 time points at Gear and trtol=1. The budget of 6 s per cycle therefore needs fewer devices per Newton iteration and fewer separate edge bursts per cycle, not only clean edges.

Intermittent stops at node vdd
------------------------------

clkgen_edges, with the real blocks as loads on the bench's 1 Ohm supply, stops with "timestep too small" at node vdd in some runs and not in others. In separate runs it met every row at all four corners, while in the last CI run it stopped at tt (16.7 us) and at ss, 1.08 V, 0 C and met every row at the other two corners. By hand, 10 of 14 runs with the supply resistance between 0.95 and 1.1 Ohm stopped, at the phi2d edge, at the strobe or during power-up, with singular-matrix messages at a DAC bottom plate or a bias resistor node. Ideal capacitors in place of cap_cmim and ideal resistors in place of rppd and rhigh did not cure it, and neither did a slower phi2d edge. The power bench, with the logic as kit cells, stopped the same way 0.4 us after EN. The cause is not found, and these rows stay open.
