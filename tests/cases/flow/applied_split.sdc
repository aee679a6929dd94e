current_design rowel_timing
set_timing_derate -cell_delay -early 0.9400
set_timing_derate -cell_delay -late 1.0700
set_timing_derate -net_delay -early 0.9300
set_timing_derate -net_delay -late 1.0600
set_timing_derate -cell_check -late 1.0100
