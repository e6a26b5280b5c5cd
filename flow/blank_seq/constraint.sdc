# Blanking sequencer constraints

current_design blank_seq

# Clock at 100 kHz
create_clock -name clock -period 10000 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clock]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Leave the asynchronous inputs and the switch drivers untimed
# STIM and RST_N act through the asynchronous clears and the blank latch,
# and the outputs drive analog switches that sample nothing.
set_false_path -from [get_ports {STIM RST_N}]
set_false_path -to [all_outputs]
