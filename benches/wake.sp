Ankora wake from a transient sleep

.include ankora_blocks.spice
.include ../build/gates/ankora_ctrl_xspice.spice
.include ankora_stimulus.spice
.include ankora_options.spice

.param vdd=1.2 vdd_start={vdd} ramp=1n en_start=0 t_en=10u en_ramp=1n clock_start=0
.param audio=1 fs={audio > 0.5 ? 1.048576e6 : 262.144e3} cycles=512 tone_bin=2
.param fin={tone_bin*fs/cycles} amplitude=0.15
* Put the tone's peak 16 cycles after the expected reset release, so that the 32 cycles checked
* after the release see a -6 dBFS input near its largest
.param tone_peak={t_en + 20u + 16/fs} tone_phase={90 - 360*fin*tone_peak}
* Run to 32 cycles past the latest reset release (ready within 20 us, 2 synchroniser and 8 wake cycles)
.tran 5n {t_en + 30u + 42/fs} 0 20n uic

.control
set num_threads=1
save v(clk) v(en) v(inp) v(inn) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.rst) @n.xdut.xbias.xmo1.nsg13_lv_nmos[ids]
run
rusage all > rusage.txt
let clk = v(clk)
let en = v(en)
let ibias = @n.xdut.xbias.xmo1.nsg13_lv_nmos[ids]
let v1cm = (v(xdut.v1p) + v(xdut.v1n)) / 2
let v2cm = (v(xdut.v2p) + v(xdut.v2n)) / 2
let rst = v(xdut.rst)
let u = v(inp) - v(inn)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
set wr_singlescale
set wr_vecnames
wrdata wake.dat clk en ibias v1cm v2cm rst u v1 v2 dout0 dout1 dout2 dout3
.endc
.end
