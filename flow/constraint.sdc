# Port delays count from dclk at the clk pin, so the block's own clock tree is timed against the
# thermometer latches and the registers outside.
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk] ;# clock source jitter through the clock generator
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set therm [get_ports {therm[*]}]
set codes [get_ports {code[*]}]

# drivers and outside wiring
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk] ;# dclk inverter, 2 um over 1 um
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y $therm ;# set-reset nor of each latch
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]
set_load 0.025 [get_ports clk] ;# 150 um from the clock generator
set_load 0.010 $therm ;# 100 um from the latch array
set_load 0.020 [get_ports rst_n] ;# from the chip's pin
set_load 0.010 $codes ;# 100 um and a register input

# Each latch decides on the strobe, which comes half a period after dclk. Late: a 55% duty cycle
# (2.2 ns), 0.2 ns for the strobe's longer buffer chain and 0.8 ns of decision from 1 mV at
# ss_cold. Early: a 45% duty cycle (1.8 ns), with the latch's own delay left as margin.
set_input_delay -clock clk -max 3.2 $therm
set_input_delay -clock clk -min 1.8 $therm

# reset from a register on dclk outside
set_input_delay -clock clk -max 2.0 [get_ports rst_n] ;# half a period for its route through the chip
set_input_delay -clock clk -min 0.3 [get_ports rst_n] ;# its clock-to-output and clock delay

# the receiving register takes the code on the next rising edge of dclk
set_output_delay -clock clk -max 1.0 $codes ;# its setup and the route to it
set_output_delay -clock clk -min -0.2 $codes ;# its hold, with its dclk up to 0.2 ns behind ours
