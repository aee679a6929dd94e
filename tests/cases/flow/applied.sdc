###############################################################################
# Created by write_sdc
###############################################################################
current_design rowel_timing
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name CLK -period 4000.0000 [get_ports {CLK}]
set_clock_uncertainty -setup 0.2000 CLK
set_clock_uncertainty -hold 0.0500 CLK
set_load -pin_load 0.0100 [get_ports {INJ}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
