# Ankora control logic constraints

set period 953.674
set capture_rise [expr {$period / 2 + 20.0}]

create_clock -name clk -period $period [get_ports clk]

# capture rises at the latest 20 ns after CLK falls, and falls as CLK rises
create_clock -name capture -period $period -waveform [list $capture_rise $period] [get_ports capture]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers in the clock generator and the flash
set_driving_cell -lib_cell sg13g2_inv_4 -pin Y [get_ports clk]
set_driving_cell -lib_cell sg13g2_nor2_2 -pin Y [get_ports capture]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {comp[*]}]

# Every output is loaded like a select line, about 380 um along the DAC row into two gates.
set_load 0.05 [all_outputs]

# Comparator decisions
# The clock generator raises capture once the comparators have decided, and the decisions hold
# until the strobe falls as CLK rises, so they count as settled at the capture edge and held until
# CLK rises.
set_input_delay -clock capture -max 0 [get_ports {comp[*]}]
set_input_delay -clock capture -min [expr {$period - $capture_rise}] [get_ports {comp[*]}]

# Outputs from the CLK registers settle before CLK falls
set_output_delay -clock clk -clock_fall 0 [get_ports {sel[*] dout[*] br[*] rst pd}]

# Select and output code after capture
# SEL must settle 15 ns after capture rises, and DOUT 60 ns after CLK falls, which is 40 ns
# after the latest capture.
set_max_delay 15 -from [get_clocks capture] -to [get_ports {sel[*]}]
set_max_delay 40 -from [get_clocks capture] -to [get_ports {dout[*]}]

# Asynchronous inputs
# EN and READY assert the reset at once and MODE passes two flip-flops, so their paths keep a
# 10 ns bound and no hold check.
set_input_delay -clock clk 0 [get_ports {en ready mode}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {en ready mode}]
set_false_path -hold -from [get_ports {en ready mode}]
