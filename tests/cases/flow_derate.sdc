create_clock -name CLK -period 5.0000 [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -cell_check -late 1.1000
