# Sequencer constraints

create_clock -name CLK -period 5.0 [get_ports CLK]

# Kit buffers drive the inputs, and kit buffers or analog blocks load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.0021 [all_outputs]

# Set up 1 ns before the rising edge at the pins and held 0.5 ns after it, as the
# datasheet's pin table gives them. Both count from the edge at the CLK pin, so the
# tree's own delay adds to setup and takes from hold.
set data_inputs [get_ports {RD TM_EN PGM A[*] DIN}]
set_input_delay -clock CLK -max 4.0 $data_inputs
set_input_delay -clock CLK -min 0.5 $data_inputs

# The outputs drive no flip-flop. Each must settle before the next rising edge, which
# leaves half a cycle to those cleared at the falling edge, and has no hold check.
set_output_delay -clock CLK -max 0.0 [all_outputs]

# RST_N is asserted and released without regard to CLK, by the power-on reset too.
# A release at any edge is harmless while RD and PGM are low, because no flip-flop then
# leaves its reset state for one that the next edge would not give it anyway. So the
# reset is bound only to reach every flip-flop and DCLR within a period.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
