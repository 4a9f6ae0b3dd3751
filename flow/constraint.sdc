# Sequencer constraints
current_design sequencer

# CLK at the channel's sample rate
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports driven and loaded by kit cells
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# LO and HI come from SR latches set after CLK falls (clkgen's PSTB, then the latch decision), and
# hold until the next fall.
set_input_delay -clock clk -clock_fall -max 100 [get_ports {lo hi}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {lo hi}]

# INJ, SWAP and STEN enter latches that are transparent while CLK is high and close at its fall
set_output_delay -clock clk -clock_fall -max 100 [get_ports {inj swap sten}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {inj swap sten}]

# PASS and DONE go to pins, strobed by the tester 2 us before the next rising edge
set_output_delay -clock clk -max 2000 [get_ports {pass done}]
set_output_delay -clock clk -min 0 [get_ports {pass done}]

# ST is asynchronous and enters the two-flop synchroniser, so only its wire delay is bounded.
set_input_delay -clock clk 0 [get_ports start]
set_max_delay 2 -ignore_clock_latency -from [get_ports start]
set_false_path -hold -from [get_ports start]

# RST_N is released asynchronously. When it rises, every register but the synchroniser's first
# stage already holds its reset value at D, so a late recovery cannot change the state; the
# release is bounded and its removal check dropped.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derates, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
