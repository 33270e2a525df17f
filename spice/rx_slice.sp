* rx_slice

.subckt rx_slice dq dqs en b0 b1 b2 g0 g1 g2 g3 g4 g5 rstn tue0 tue1 tue2 tue3 tue4 tue5 tue6 tle0 tle1 tle2 tle3
+ tle4 tle5 tle6 tuo0 tuo1 tuo2 tuo3 tuo4 tuo5 tuo6 tlo0 tlo1 tlo2 tlo3 tlo4 tlo5 tlo6 que0 que1 que2
+ que3 qle0 qle1 qle2 qle3 quo0 quo1 quo2 quo3 qlo0 qlo1 qlo2 qlo3 ck2 vdd vss

* pad terminations
Xterm dq en vdd vss rx_term
Xterms dqs en vdd vss rx_term

* equalising amplifier
Xamp dq amp_out vbias b0 b1 b2 vdd vss eq_amp

* thresholds: upper and lower, even (ck) and odd (ckb)
Xdac_ue tue0 tue1 tue2 tue3 tue4 tue5 tue6 vbias thr_ue vdd vss trim_dac
Xdac_le tle0 tle1 tle2 tle3 tle4 tle5 tle6 vbias thr_le vdd vss trim_dac
Xdac_uo tuo0 tuo1 tuo2 tuo3 tuo4 tuo5 tuo6 vbias thr_uo vdd vss trim_dac
Xdac_lo tlo0 tlo1 tlo2 tlo3 tlo4 tlo5 tlo6 vbias thr_lo vdd vss trim_dac

* slicers
Xsl_ue amp_out thr_ue ck d_ue db_ue vdd vss slicer
Xsl_le amp_out thr_le ck d_le db_le vdd vss slicer
Xsl_uo amp_out thr_uo ckb d_uo db_uo vdd vss slicer
Xsl_lo amp_out thr_lo ckb d_lo db_lo vdd vss slicer

* strobe path
Xsrx dqs srx_out vdd vss strobe_rx
Xdl srx_out dl_out g0 g1 g2 g3 g4 g5 vdd vss delay_line
Xdiv dl_out rstn ck ckb ck4 ck4b ck4q ck4qb ck2 ck2b vdd vss clk_div

* demultiplexers to 2 GHz, the first rank of the even ones on the quadrature clock
Xdm_ue d_ue ck4q ck4qb ck2 ck2b que0 que1 que2 que3 vdd vss demux_1to4
Xdm_le d_le ck4q ck4qb ck2 ck2b qle0 qle1 qle2 qle3 vdd vss demux_1to4
Xdm_uo d_uo ck4 ck4b ck2 ck2b quo0 quo1 quo2 quo3 vdd vss demux_1to4
Xdm_lo d_lo ck4 ck4b ck2 ck2b qlo0 qlo1 qlo2 qlo3 vdd vss demux_1to4

* wire loads between blocks
Cw_amp_out amp_out vss {1f*wscale}
Cw_vbias vbias vss {1f*wscale}
Cw_thr_ue thr_ue vss {1f*wscale}
Cw_thr_le thr_le vss {1f*wscale}
Cw_thr_uo thr_uo vss {1f*wscale}
Cw_thr_lo thr_lo vss {1f*wscale}
Cw_d_ue d_ue vss {1f*wscale}
Cw_d_le d_le vss {1f*wscale}
Cw_d_uo d_uo vss {1f*wscale}
Cw_d_lo d_lo vss {1f*wscale}
Cw_db_ue db_ue vss {1f*wscale}
Cw_db_le db_le vss {1f*wscale}
Cw_db_uo db_uo vss {1f*wscale}
Cw_db_lo db_lo vss {1f*wscale}
Cw_srx_out srx_out vss {1f*wscale}
Cw_dl_out dl_out vss {1f*wscale}
Cw_ck ck vss {1f*wscale}
Cw_ckb ckb vss {1f*wscale}
Cw_ck4 ck4 vss {1f*wscale}
Cw_ck4b ck4b vss {1f*wscale}
Cw_ck4q ck4q vss {1f*wscale}
Cw_ck4qb ck4qb vss {1f*wscale}
Cw_ck2 ck2 vss {1f*wscale}
Cw_ck2b ck2b vss {1f*wscale}
.ends rx_slice
