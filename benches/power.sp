Ankora power in audio mode, logic as kit cells

.include ankora_blocks.spice
.include ../build/gates/ankora_ctrl.spice
.include ankora_stimulus.spice
.include ankora_options.spice

.param vdd=1.2 vdd_start={vdd} ramp=1n en_start=0 t_en=2u en_ramp=1n clock_start=0
.param audio=1 fs=1.048576e6 cycles=512 tone_bin=2
.param fin={tone_bin*fs/cycles} amplitude=0.15
.param t_from={t_en + 28/fs + 12u} t_to={t_from + 16/fs}
.tran 5n {t_to} 0 100n uic

* Average power delivered by each source
.meas tran p_vdd avg par('-v(vdd_source)*i(vdd)') from={t_from} to={t_to}
.meas tran p_refp avg par('-v(refp_source)*i(vrefp)') from={t_from} to={t_to}
.meas tran p_refn avg par('-v(refn_source)*i(vrefn)') from={t_from} to={t_to}
.meas tran p_vcm avg par('-v(vcm_source)*i(vcm)') from={t_from} to={t_to}
.meas tran rst_late max v(xdut.rst) from={t_from} to={t_to}

.control
set num_threads=1
save vdd_source refp_source refn_source vcm_source i(vdd) i(vrefp) i(vrefn) i(vcm) v(xdut.rst)
run
if rst_late > 0.6
  echo "power: the integrators are still in reset inside the window"
  quit 1
end
let power_uw = 1e6 * (abs(p_vdd) + abs(p_refp) + abs(p_refn) + abs(p_vcm))
print power_uw
.endc
.end
