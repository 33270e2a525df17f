* clk_div behavioural stand-in
.subckt clk_div in rstn ck ckb ck4 ck4b ck2 ck2b vdd vss
aadc [in rstn] [din drst] div_adc
ainv drst drstb div_inv
aff1 d4b din zero drstb q4 q4b div_ff
aff2 d2b q4 zero drstb q2 q2b div_ff
abuf q4b d4b div_buf
abuf2 q2b d2b div_buf
az zero div_low
adac [din q4 q4b q2 q2b] [ckr ck4 ck4b ck2 ck2b] div_dac
Eck ck vss ckr vss 1
Eckb ckb vss vdd ckr 1
.model div_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model div_ff d_dff(clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model div_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model div_buf d_buffer(rise_delay=1e-13 fall_delay=1e-13)
.model div_low d_pulldown
.model div_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends clk_div
