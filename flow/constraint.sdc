# Sequencer constraints at 60 MHz; cmp_out_min_ns and cmp_out_max_ns come from flow/comparator_delays.sdc,
# which flow/sequencer_flow.py reads ahead of this file
set clk_period 16.667

create_clock -name clk -period $clk_period [get_ports clk]

# cmp_clk is forwarded to the comparator, high in the low half of clk, through the kit's clock gate.
# It is combinational: otherwise OpenSTA also follows clk through the run_n register into the gate,
# and takes that 3.6 ns path at slow as the latency of cmp_clk.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# The comparator evaluates while cmp_clk is high and holds its decision until its next evaluation
# decides, so its outputs change only between these two delays after the rising edge of cmp_clk.
set_input_delay -clock cmp_clk -max $cmp_out_max_ns [get_ports {cmp_outp cmp_outn}]
set_input_delay -clock cmp_clk -min $cmp_out_min_ns [get_ports {cmp_outp cmp_outn}]

# rst_n is asserted asynchronously and released through the two-stage synchroniser, and n_delay is
# held while the converter runs, so neither is timed against clk.
set_false_path -from [get_ports {rst_n n_delay[*]}]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5 % on every cell and net delay, in repair and in the reported slack alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05
