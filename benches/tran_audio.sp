Ankora whole modulator, audio mode, -6 dBFS tone after a wake

.include ankora_blocks.spice
.include ../build/gates/ankora_ctrl_xspice.spice
.include ankora_stimulus.spice
.include ankora_options.spice

.param vdd=1.2 vdd_start={vdd} ramp=1n en_start=0 t_en=2u en_ramp=1n clock_start=0
.param audio=1 fs=1.048576e6 cycles=256 tone_bin=1
.param fin={tone_bin*fs/cycles} amplitude=0.15 tone_phase=0
.param tstop={t_en + 30u + (cycles + 20)/fs}
.tran 5n {tstop} 0 20n uic

.control
set num_threads=1
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.rst)
run
rusage all > rusage.txt
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
let clk = v(clk)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let rst = v(xdut.rst)
set wr_singlescale
set wr_vecnames
wrdata tran.dat clk dout0 dout1 dout2 dout3 v1 v2 rst
.endc
.end
