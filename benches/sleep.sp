Ankora sleep current, clock stopped, logic as kit cells

.include ankora_blocks.spice
.include ../build/gates/ankora_ctrl.spice
.include ankora_stimulus.spice
.include ankora_options.spice

* EN stays low and the clock never starts
.param vdd=1.2 vdd_start={vdd} ramp=1n en_start=0 t_en=1 en_ramp=1n clock_start=1
.param audio=1 fs=1.048576e6 cycles=512 tone_bin=2
.param fin={tone_bin*fs/cycles} amplitude=0 tone_phase=0
.tran 10n 40u 0 200n uic

.control
set num_threads=1
save i(vdd) i(vrefp) i(vrefn) i(vcm)
run
let i_vdd = i(vdd)
let i_refp = i(vrefp)
let i_refn = i(vrefn)
let i_vcm = i(vcm)
set wr_singlescale
set wr_vecnames
wrdata sleep.dat i_vdd i_refp i_refn i_vcm
.endc
.end
