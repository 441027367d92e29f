Ankora power in audio mode, logic as kit cells

.include ankora_blocks.spice
.include ../build/gates/ankora_ctrl.spice
.include ankora_stimulus.spice
.include ankora_options.spice

* The run ends 8 cycles after the latest expected reset release (ready within 20 us, then
* 2 synchroniser and 8 wake cycles), and the post averages over 8 cycles from 2 cycles
* after the release seen.
.param vdd=1.2 vdd_start={vdd} ramp=1n en_start=0 t_en=0.5u en_ramp=1n clock_start=0
.param audio=1 fs=1.048576e6 cycles=512 tone_bin=2
.param fin={tone_bin*fs/cycles} amplitude=0.15 tone_phase=0
.tran 5n {t_en + 20u + 20/fs} 0 20n uic

.control
set num_threads=1
save v(clk) v(xdut.rst) vdd_source refp_source refn_source vcm_source i(vdd) i(vrefp) i(vrefn) i(vcm)
run
rusage all > rusage.txt

* Power delivered by each source, averaged in the post after the reset release
let clk = v(clk)
let rst = v(xdut.rst)
let p_vdd = -v(vdd_source)*i(vdd)
let p_refp = -v(refp_source)*i(vrefp)
let p_refn = -v(refn_source)*i(vrefn)
let p_vcm = -v(vcm_source)*i(vcm)
set wr_singlescale
set wr_vecnames
wrdata power.dat clk rst p_vdd p_refp p_refn p_vcm
.endc
.end
