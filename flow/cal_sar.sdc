# cal_sar constraints
source /opt/signoff/sdc.tcl

set period 3906.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Every output drives one logicbuf input, about 5 fF, and we allow as much again for the route.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk rst_n cmp}]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# Comparator decision
# The comparator decides at the falling edge, and its latch output reaches cmp through a
# transistor buffer some tens of ns later. 100 ns covers both, and the next rising edge samples it.
set_input_delay {*}$outside -clock_fall -max 100 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

# Reset release
# The modulator releases rst_n a quarter clock after a rising edge. Recovery and removal are
# checked at every flop against that instant, the synchroniser included.
set_input_delay {*}$outside -max [expr {$period / 4}] [get_ports rst_n]
set_input_delay {*}$outside -min [expr {$period / 4}] [get_ports rst_n]

# Switch controls
# The outputs change after a rising edge and must settle in phase 1, 100 ns ahead of the
# falling edge that starts the comparator strobe and ends the sampling phase.
set_output_delay {*}$outside -clock_fall -max 100 [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0 [all_outputs]
