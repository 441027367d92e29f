Ankora power in audio mode, logic as kit cells

.include ankora_blocks.spice
.include ../build/gates/ankora_ctrl.spice
.include ankora_stimulus.spice
.include ankora_options.spice

* The run ends 8 cycles after the latest expected reset release (ready within 20 us, then
* 2 synchroniser and 8 wake cycles), and the window starts 2 cycles after the release seen.
.param vdd=1.2 vdd_start={vdd} ramp=1n en_start=0 t_en=0.5u en_ramp=1n clock_start=0
.param audio=1 fs=1.048576e6 cycles=512 tone_bin=2
.param fin={tone_bin*fs/cycles} amplitude=0.15
.tran 5n {t_en + 20u + 20/fs} 0 100n uic

.control
set num_threads=1
save vdd_source refp_source refn_source vcm_source i(vdd) i(vrefp) i(vrefn) i(vcm) v(xdut.rst) v(en)
run

* Reset release and the window after it
let clock = @vclk[pulse]
let period = clock[6]
let enable = @ven[pwl]
let t_enable = enable[2]
let t_end = time[length(time) - 1]
let t_release = -1
meas tran t_release when v(xdut.rst)=0.6 fall=1 td=$&t_enable
if t_release < 0
  echo "power: the integrators never leave reset"
  quit 1
end
let t_from = t_release + 2*period
let t_to = t_from + 8*period
if t_to > t_end
  echo "power: the run ends before the window does"
  quit 1
end

* Average power delivered by each source
let p_vdd_wave = -v(vdd_source)*i(vdd)
let p_refp_wave = -v(refp_source)*i(vrefp)
let p_refn_wave = -v(refn_source)*i(vrefn)
let p_vcm_wave = -v(vcm_source)*i(vcm)
let p_vdd = 1e9
let p_refp = 1e9
let p_refn = 1e9
let p_vcm = 1e9
meas tran p_vdd avg p_vdd_wave from=$&t_from to=$&t_to
meas tran p_refp avg p_refp_wave from=$&t_from to=$&t_to
meas tran p_refn avg p_refn_wave from=$&t_from to=$&t_to
meas tran p_vcm avg p_vcm_wave from=$&t_from to=$&t_to
if p_vdd > 1e8 | p_refp > 1e8 | p_refn > 1e8 | p_vcm > 1e8
  echo "power: a source average is missing"
  quit 1
end
let rst_late = 1e9
meas tran rst_late max v(xdut.rst) from=$&t_from to=$&t_to
if rst_late > 0.6
  echo "power: the integrators are back in reset inside the window"
  quit 1
end

let power_uw = 1e6 * (abs(p_vdd) + abs(p_refp) + abs(p_refn) + abs(p_vcm))
print power_uw
.endc
.end
