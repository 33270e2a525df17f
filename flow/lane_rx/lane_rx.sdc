# lane_rx timing, ps and fF

set core_period 2000
set lane_period 500
set crossing_budget 1000
# The command fields are held from before the request toggles until after the acknowledge,
# and the request takes two word-clock cycles through its synchroniser.
set command_budget 2000

# Clocks
create_clock -name clk -period $core_period [get_ports clk]
create_clock -name clk2g -period $lane_period [get_ports clk2g]

# The word clock is defined on the inverter after the divider flop, because the tree
# builder crashes on a generated clock at the flop's own output. The divider runs on the
# falling edge of clk2g, so the word clock rises on source edges 2, 6 and 10.
create_generated_clock -name word_clock -source [get_ports clk2g] -edges {2 6 10} [get_pins u_word_clock/Y]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [delete_from_list [all_inputs] [get_ports {clk clk2g}]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2.0 [all_outputs]

# Port budgets count from the clock at a register of each domain, the last flop of its
# reset synchroniser, so that the block's own tree latency is not spent from them. The
# top level balances these arrivals across the blocks.
set core_reference [get_pins {u_rstc.rst_out_n*/CLK}]
set lane_reference [get_pins {u_rst2g.rst_out_n*/CLK}]
set word_reference [get_pins {u_rstw.rst_out_n*/CLK}]

# Core-clock inputs: registers in dq_ctrl, except rd_start, which leaves a few gates after
# them. dq_ctrl holds its buses to the lanes 60 ps after the clock. The count chain comes
# from the neighbouring lane's count register, which holds it 20 ps.
set core_inputs [get_ports {rst_n lane_index[*] cmd_* code_* tx_prbs tx_common[*] read_lane[*] count_in[*]}]
set_input_delay -clock clk -reference_pin $core_reference -max 1000 $core_inputs
set_input_delay -clock clk -reference_pin $core_reference -min 60 $core_inputs
set_input_delay -clock clk -reference_pin $core_reference -min 20 [get_ports {count_in[*]}]
set_input_delay -clock clk -reference_pin $core_reference -max 1400 [get_ports rd_start]
set_input_delay -clock clk -reference_pin $core_reference -min 60 [get_ports rd_start]

# Slicer bits, retimed in the demux on the lane clock
set_input_delay -clock clk2g -reference_pin $lane_reference -max 250 [get_ports {bits[*]}]
set_input_delay -clock clk2g -reference_pin $lane_reference -min 20 [get_ports {bits[*]}]

# Core-clock registers to dq_ctrl, the memory controller and the analog slice
set core_outputs [get_ports {ack decision[*] count[*] flag slip delay_code[*] boost_code[*] thr_code[*] \
    tx_word[*] rx_word[*]}]
set_output_delay -clock clk -reference_pin $core_reference -max 1400 $core_outputs
set_output_delay -clock clk -reference_pin $core_reference -min -20 $core_outputs

# The started flag leaves a word-clock register; dq_ctrl synchronises it
set_output_delay -clock word_clock -reference_pin $word_reference -max 1400 [get_ports started]
set_output_delay -clock word_clock -reference_pin $word_reference -min -20 [get_ports started]

# Bound every crossing between the core clock and the lane clocks by its datapath alone,
# and drop its hold check. The elastic buffer, the result and command registers, the Gray
# write pointer and the request and acknowledge synchronisers cross here. OpenSTA names
# the datapath-only bound -ignore_clock_latency.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {clk2g word_clock}] $command_budget
set_max_delay -ignore_clock_latency -from [get_clocks {clk2g word_clock}] -to [get_clocks clk] $crossing_budget
set_false_path -hold -from [get_clocks clk] -to [get_clocks {clk2g word_clock}]
set_false_path -hold -from [get_clocks {clk2g word_clock}] -to [get_clocks clk]

# The lane clocks' reset synchronisers take their reset asynchronously and release it on
# their own clock, so the paths into their flops' reset pins are false: rst_n into the 2 GHz
# one, and the 2 GHz domain's reset into the word clock's one.
set_false_path -from [get_ports rst_n] -to [get_pins {u_rst2g.meta*/RESETN u_rst2g.rst_out_n*/RESETN}]
set_false_path -from [get_clocks clk2g] -to [get_pins {u_rstw.meta*/RESETN u_rstw.rst_out_n*/RESETN}]

# The 2 GHz copies of the word domain's slip, order and swallow controls are used only
# after the word domain has waited two words for the gearbox to settle, so their
# half-cycle paths from the word clock get two lane cycles.
set word_copies [get_pins {slip_2g*/D order_2g*/D swallow_copy*/D}]
set_multicycle_path -setup 2 -from [get_clocks word_clock] -to $word_copies
set_multicycle_path -hold 1 -from [get_clocks word_clock] -to $word_copies

# The word clock takes the gearbox half a lane cycle after its last chunk, and nothing it takes
# changes until one and a half lane cycles after that: the first chunk alternates between two
# registers and the word's select moves with the second chunk. The hold check is therefore
# against the second lane edge after the word clock.
set_multicycle_path -hold 1 -from [get_clocks clk2g] -to [get_clocks word_clock]
