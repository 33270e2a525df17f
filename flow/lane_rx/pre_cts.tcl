# lane_rx before clock tree synthesis

# Keep the word clock's inverter as it is. The flow's clock-inverter repair would clone it
# next to its loads, and the tree builder then crashes on the generated clock whose pin is
# gone.
set_dont_touch [get_cells u_word_clock]

# Leave the hold of the paths from clk2g into the word domain to the timing after routing.
# With both corners in one session, the word clock takes the slow corner's latency up to
# its divider at the fast corner too, so the flow sees hold misses of about 60 ps there
# that do not exist, and its repair runs out of buffers. This exception lives only in the
# flow's own session; flow/final_timing.tcl reads lane_rx.sdc one corner at a time.
set_false_path -hold -from [get_clocks clk2g] -to [get_clocks word_clock]
