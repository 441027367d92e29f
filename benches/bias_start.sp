Ankora start-up from a supply ramp with EN tied high

.include ankora_blocks.spice
.include ../build/gates/ankora_ctrl_xspice.spice
.include ankora_stimulus.spice
.include ankora_options.spice

* EN follows the supply ramp
.param vdd=1.2 vdd_start=0 ramp=10u en_start=0 t_en=0 en_ramp=10u clock_start=0
.param audio=1 fs=1.048576e6 cycles=512 tone_bin=2
.param fin={tone_bin*fs/cycles} amplitude=0.15
* Put the tone's peak 16 cycles after the expected reset release
.param tone_peak={ramp + 20u + 16/fs} tone_phase={90 - 360*fin*tone_peak}
* Run to 32 cycles past the latest reset release after the ramp
.tran 5n {ramp + 30u + 42/fs} 0 20n uic

.control
set num_threads=1
save v(clk) v(vdd) v(inp) v(inn) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.rst) @n.xdut.xbias.xmo1.nsg13_lv_nmos[ids]
run
rusage all > rusage.txt
let clk = v(clk)
let vdd = v(vdd)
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
wrdata start.dat clk vdd ibias v1cm v2cm rst u v1 v2 dout0 dout1 dout2 dout3
.endc
.end
