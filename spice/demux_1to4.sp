* One-to-four demultiplexer

* master-slave flop driven by both clock phases: d is taken when clk rises and clkb falls
.subckt demux_1to4_dff d clk clkb q vdd vss nq=1
Nm1 d clkb m vss nmos_rvt l=20n nfin=2 $ 2 fins shorten the setup time
Nm2 d clk m vdd pmos_rvt l=20n nfin=2
Nmi1 mb m vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins shorten the setup time
Nmi2 mb m vss vss nmos_rvt l=20n nfin=2
Nmk1 m mb y1 vdd pmos_rvt l=20n nfin=1
Nmk2 y1 clkb vdd vdd pmos_rvt l=20n nfin=1
Nmk3 m mb y2 vss nmos_rvt l=20n nfin=1
Nmk4 y2 clk vss vss nmos_rvt l=20n nfin=1
Ns1 mb clk s vss nmos_rvt l=20n nfin=1
Ns2 mb clkb s vdd pmos_rvt l=20n nfin=1
Nsi1 q s vdd vdd pmos_rvt l=20n nfin={nq}
Nsi2 q s vss vss nmos_rvt l=20n nfin={nq}
Nsk1 s q y3 vdd pmos_rvt l=20n nfin=1
Nsk2 y3 clk vdd vdd pmos_rvt l=20n nfin=1
Nsk3 s q y4 vss nmos_rvt l=20n nfin=1
Nsk4 y4 clkb vss vss nmos_rvt l=20n nfin=1
Cm m vss {0.15f*wscale}
Cmb mb vss {0.15f*wscale}
Cs s vss {0.15f*wscale}
.ends

.subckt demux_1to4 d ck4 ck4b ck2 ck2b q0 q1 q2 q3 vdd vss
* sample d on both edges of ck4, and realign the odd half to ck4 rising
Xe1 d ck4 ck4b e1 vdd vss demux_1to4_dff
Xo1 d ck4b ck4 o1 vdd vss demux_1to4_dff
Xo2 o1 ck4 ck4b o2 vdd vss demux_1to4_dff

* split both streams on ck2 falling, then retime all four on ck2 rising
Xef e1 ck2b ck2 ef vdd vss demux_1to4_dff
Xof o2 ck2b ck2 of vdd vss demux_1to4_dff
Xq0 of ck2 ck2b q0 vdd vss demux_1to4_dff nq=2 $ 2 fins drive the logic input and wire
Xq1 ef ck2 ck2b q1 vdd vss demux_1to4_dff nq=2
Xq2 o2 ck2 ck2b q2 vdd vss demux_1to4_dff nq=2
Xq3 e1 ck2 ck2b q3 vdd vss demux_1to4_dff nq=2

* wire loads
Ce1 e1 vss {0.15f*wscale}
Co1 o1 vss {0.15f*wscale}
Co2 o2 vss {0.15f*wscale}
Cef ef vss {0.15f*wscale}
Cof of vss {0.15f*wscale}
.ends
