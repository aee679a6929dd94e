# Timing generator, CLK at 250 kHz

current_design rowel_timing

# The flow reads the period for synthesis from this line, so it stays a number.
create_clock -name CLK -period 4000.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Ports
set inputs [get_ports {INT RST_P NDR TEST}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Controls, RST_P too, come from the controller 20 ns to 1 us after a rising
# CLK edge, so the release of RST_P is timed like the other inputs.
set_input_delay -clock CLK -max 1000.0 $inputs
set_input_delay -clock CLK -min 10.0 $inputs
set_output_delay -clock CLK -max 1000.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
