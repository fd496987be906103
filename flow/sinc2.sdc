# ==============================================================================================
# sinc2.sdc: constraints of the sinc2 decimator in the stock flow
# ==============================================================================================
# ns and pF (the kit's Liberty)

current_design sinc2

# first "set clk_period" line: the flow's synthesis reads it for ABC's target (platform config.mk)
set clk_period 1000
set sco_period 500

# clk: the fastest DCO period (fast_hot, code 0) is 1.41 us, from the schematic's CI run; 1000 ns
# leaves about 30 % margin.
create_clock -name clk -period $clk_period [get_ports clk]
# sco: the SCO runs at the DCO's frequency while the loop is in range; out of range (the sensor
# outside the two loads, or missing) it can run up to twice as fast, so 500 ns: its own counter
# must keep counting there for locked to fall (DR-7).
create_clock -name sco -period $sco_period [get_ports sco]
# The only crossing is the Gray count gray_s (sco) into gray_m/gray_c (clk, two flops): one bit
# changes per sco edge, so no path between the two clocks is timed.  rst_n is released into sco
# through its own two flops (rst_s).
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks sco]

# 5 % derate, early and late, on cells and nets, at both corners (CORNERS = slow fast)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# bs moves with CLK's fall (the phase detector's Q and CLK both leave on the DCO's rise), so it
# reaches the pin about half a period after the rise before the one that takes it: -max 50 %.
# -min 0: taken as if bs could move right at clk's rise (the two shifters' skew is not bounded),
# the hardest case for hold.  rst_n is asynchronous in use; timed here against clk alike.
set_input_delay -clock clk -max [expr {0.50 * $clk_period}] [get_ports {bs rst_n}]
set_input_delay -clock clk -min 0.0                          [get_ports {bs rst_n}]
# outputs: the chip's logic takes word, valid and locked on clk; 20 % of the period is its
# budget after the pin, 0 its hold.
set_output_delay -clock clk -max [expr {0.20 * $clk_period}] [get_ports {word[*] valid locked}]
set_output_delay -clock clk -min 0.0                          [get_ports {word[*] valid locked}]

# the ports' surroundings: a level shifter's output drives each input (a buf_4 is the flow's own
# ABC driver cell), and each output sees a few gates and a short wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
