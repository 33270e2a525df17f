* slicer behavioural stand-in
.subckt slicer inp inn clk q qb vdd vss
Bcmp c vss v = v(inp,inn) > 0 ? 0.7 : 0
aadc [clk c] [dclk dc] slicer_adc
aff dc dclk zero zero dq dqb slicer_ff
az zero slicer_low
adac [dq dqb] [q qb] slicer_dac
.model slicer_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model slicer_ff d_dff(clk_delay=15e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model slicer_low d_pulldown
.model slicer_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends slicer
