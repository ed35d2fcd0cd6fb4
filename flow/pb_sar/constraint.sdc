# pb_sar at 10 MHz, between the analog blocks of pbias

set clk_period 100

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Jitter of the 10 MHz reference and supply noise, with room. Hold compares an edge with itself, so it takes less.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Sign-off derates, on cells and wires
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
# The chip's clock distribution ends in a buf_4.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
# CMP comes through pb_top's buf_1 after the SR latch, and power-good and SKEW from logic gates of the same size.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp pg skew}]

# Loads
# Each output drives one or two inputs of pb_top's buf_1, inv_1 and nor2_1 cells (up to 5.3 fF) and about 100 um of wire.
set_load 0.010 [all_outputs]

# Comparator decision
# pb_cmp decides as CLK falls. 20 ns covers a slow decision close to a threshold and still leaves 30 ns to the
# capturing edge. 0.5 ns is taken as the least delay of the SR latch and its buffer.
set_input_delay -clock clk -clock_fall -max 20 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports cmp]

# Power-good
# pg clears every register at once and its rise passes the two-flop synchroniser, so it is asynchronous to clk.
# Its release only has to reach every register well inside the two synchroniser cycles, so a 10 ns bound
# replaces the cycle and there is no hold check. The input delay only gives the port its clock.
set_input_delay -clock clk 0 [get_ports pg]
set_max_delay 10 -ignore_clock_latency -from [get_ports pg]
set_false_path -hold -from [get_ports pg]

# Skew mode pin
# SKEW is asynchronous too and only feeds its own two-flop synchroniser, so it takes the same bound.
set_input_delay -clock clk 0 [get_ports skew]
set_max_delay 10 -ignore_clock_latency -from [get_ports skew]
set_false_path -hold -from [get_ports skew]

# Outputs
# Every analog input takes a level and none samples on an edge, so each output's minimum delay is 0.

# DAC word
# It steers pb_dac's sinks, and CMP_P must settle before pb_cmp decides at the falling edge. 25 ns of that half
# cycle is kept for the steering cells, the sinks and the compare node.
set_output_delay -clock clk -clock_fall -max 25 [get_ports {dac[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {dac[*]}]

# Enables
# EN_CAL and the detector enables gate the comparator clock and its bias, and the comparator clock rises as CLK
# falls, so each must settle within half a cycle to avoid a runt clock pulse.
set_output_delay -clock clk -clock_fall -max 25 [get_ports {en_cal en_det en_pbias en_pdet}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {en_cal en_det en_pbias en_pdet}]

# Feed word and DONE
# pb_feed must carry the word's current before RING_EN releases the ring at the next falling edge.
set_output_delay -clock clk -clock_fall -max 25 [get_ports {feed[*] done}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {feed[*] done}]

# Codes
# Status words for the chip's logic in the same clock domain, which gets half the period for its own path.
set_output_delay -clock clk -max 50 [get_ports {code[*] codep[*]}]
set_output_delay -clock clk -min 0 [get_ports {code[*] codep[*]}]

# Ring release
# RING_EN leaves on the falling edge and only releases the ring's start hold, so the next rising edge bounds it.
set_output_delay -clock clk -max 25 [get_ports ring_en]
set_output_delay -clock clk -min 0 [get_ports ring_en]
