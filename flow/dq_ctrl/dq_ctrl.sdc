# dq_ctrl timing, ps and fF

set core_period 2000

# Clock
create_clock -name clk -period $core_period [get_ports clk]
set_clock_uncertainty -setup 20 [get_clocks clk]
set_clock_uncertainty -hold 10 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2.0 [all_outputs]

# Port budgets count from the clock at the last flop of the reset synchroniser, so that
# the block's own tree latency is not spent from them. The top level balances this
# arrival with the lanes'.
set reference [get_pins {u_core_rst.rst_out_n*/CLK}]

# Inputs: the register bus, the lanes' core-clock result registers, the reset and the ZQ comparator
set_input_delay -clock clk -reference_pin $reference -max 1000 $inputs
set_input_delay -clock clk -reference_pin $reference -min 20 $inputs

# Outputs: registers, except rd_start, which leaves a few gates after them
set register_outputs [delete_from_list [all_outputs] [get_ports rd_start]]
set_output_delay -clock clk -reference_pin $reference -max 1400 $register_outputs
set_output_delay -clock clk -reference_pin $reference -min -20 $register_outputs
set_output_delay -clock clk -reference_pin $reference -max 1000 [get_ports rd_start]

# The buses to the lanes hold their old value 60 ps after the clock, so that the hold
# delay is built once here and not in each of the 16 lanes.
set lane_bus [get_ports {cmd_* code_* tx_prbs tx_common[*] rd_start read_lane[*]}]
set_output_delay -clock clk -reference_pin $reference -min -60 $lane_bus

# The started flags come raw from the lanes' word clocks and the comparator output is
# asynchronous, so their paths into the first flop of each two-flop synchroniser are false.
set_false_path -from [get_ports {lane_started[*]}] -to [get_pins {u_started_sync.meta*/D}]
set_false_path -from [get_ports zq_cmp] -to [get_pins {u_zq.u_cmp_sync.meta*/D}]
