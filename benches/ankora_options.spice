* Ankora simulator options for every bench in which a latch decides

* Gear with the default truncation tolerance of 1 keeps each step shorter than
* a latch's regeneration time constant, so a decision is not damped away.
* KLU is left out. On the whole macro it doubled the Newton iterations per time
* point against the default solver, and its runs stopped with "timestep too small"
* where the same deck with the default solver ran on.
.options method=gear trtol=1

* Strobe guard
* A step that starts on the strobe chain's last slow ramp can hold the sharpening stage, the
* strobe, the flash's strobe buffer and the fifteen latches' regeneration at once. Newton then
* diverges, and since the kit's PSP devices have no voltage limiting and ngspice retries every
* shorter step from the last iterate, the run stops with "timestep too small" (Design notes,
* Cause of the stops). The guard reads the chain's last slow node, s2, and drives 1 pF with a
* Gaussian of s2 about 0.4 of the supply (width 0.1 of it), gated off while CLK is high, so the
* truncation error holds the step to tens of picoseconds in the nanosecond in which s2 falls
* through the sharpening stage's threshold (about 0.3 of the supply at tt) and the strobe fires.
* The Gaussian follows the supply node, so the guard also sits on the threshold while the
* supply ramps up, and the CLK gate uses vsup, the clock's own amplitude.
* It loads no node of the circuit: the B source only reads.
* Instantiate it in every bench that holds the clock generator and the flash, with s2 and CLK
* by their hierarchical names, the block's supply node, and vsup the nominal supply.
.subckt ankora_strobe_guard s2 clk supply vsup=1.2
bguard guard 0 v={vsup}*0.5*(1-tanh((v(clk)-0.5*{vsup})/0.05))*exp(-((v(s2)-0.4*max(v(supply),0.2))/(0.1*max(v(supply),0.2)))^2)
cguard guard 0 1p
.ends ankora_strobe_guard

* Ready guard
* The bias generator's ready detector flips slowly (about 0.1 us) so that the step can follow
* it, but along that smooth ramp the step grows to the maximum, and the inverters after it and
* the flip-flops that ready releases would then switch inside one step. The guard reads
* ready_b and drives 1 pF with a narrow Gaussian about half the supply node's voltage, where
* the first inverter switches, so the truncation error holds the step to about a nanosecond
* there. Like the strobe guard it loads no node of the circuit.
.subckt ankora_ready_guard ready_b supply
brguard guard 0 v=max(v(supply),0.2)*exp(-((v(ready_b)-0.5*max(v(supply),0.2))/(0.02*max(v(supply),0.2)))^2)
crguard guard 0 1p
.ends ankora_ready_guard
