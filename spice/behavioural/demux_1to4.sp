* demux_1to4 behavioural stand-in
.subckt demux_1to4 d ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss
aadc [d ck4 ck4b ck2 ck2b] [dd dck4 dck4b dck2 dck2b] dm_adc
* two phases of the 4 GHz clock, then the 2 GHz clock
af0 dd dck4 zero zero e0 e0b dm_ff
af1 dd dck4b zero zero e1 e1b dm_ff
ag0 e0 dck2b zero zero p0 p0b dm_ff
ag1 e1 dck2b zero zero p1 p1b dm_ff
ar0 p0 dck2 zero zero r0 r0b dm_ff
ar1 p1 dck2 zero zero r1 r1b dm_ff
ar2 e0 dck2 zero zero r2 r2b dm_ff
ar3 e1 dck2 zero zero r3 r3b dm_ff
az zero dm_low
* oldest first
adac [r1 r0 r3 r2] [q0 q1 q2 q3] dm_dac
.model dm_adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model dm_ff d_dff(clk_delay=2e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dm_low d_pulldown
.model dm_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5e-12 t_fall=5e-12)
.ends demux_1to4
