* Clock divider and phase splitter

* inverter
.subckt clk_div_inv a y vdd vss n=1 p=1
Np y a vdd vdd pmos_rvt l=20n nfin={p}
Nn y a vss vss nmos_rvt l=20n nfin={n}
.ends

* transmission gate, always on
.subckt clk_div_tg a y vdd vss n=1 p=1
Nn a vdd y vss nmos_rvt l=20n nfin={n}
Np a vss y vdd pmos_rvt l=20n nfin={p}
.ends

* complementary split of one clock: p follows a, pb is its complement
.subckt clk_div_split a p pb vdd vss n1=2 n2=4 nx=1
Xa1 a u vdd vss clk_div_inv n={n1} p={n1}
Xa2 u p vdd vss clk_div_inv n={n2} p={n2}
Xb1 a t vdd vss clk_div_tg n={n1} p={n1} $ stands in for the delay of Xa1
Xb2 t pb vdd vss clk_div_inv n={n2} p={n2}
Xx3 p pb vdd vss clk_div_inv n={nx} p={nx} $ weak cross-coupling pulls the crossings together
Xx4 pb p vdd vss clk_div_inv n={nx} p={nx}
Cu u vss {0.15f*wscale}
Ct t vss {0.15f*wscale}
.ends

* pair of equal inverting buffers on complementary nets, cross-coupled
.subckt clk_div_pair a ab y yb vdd vss n=2 nx=1
Xa a y vdd vss clk_div_inv n={n} p={n}
Xb ab yb vdd vss clk_div_inv n={n} p={n}
Xx1 y yb vdd vss clk_div_inv n={nx} p={nx}
Xx2 yb y vdd vss clk_div_inv n={nx} p={nx}
.ends

* master-slave flop with reset: q takes d when clk rises, q is low while rst is high
.subckt clk_div_dffr d clk clkb rstn rst q s vdd vss
Nm1 d clkb m vss nmos_rvt l=20n nfin=1
Nm2 d clk m vdd pmos_rvt l=20n nfin=1
Nna1 mb m vdd vdd pmos_rvt l=20n nfin=1
Nna2 mb rstn vdd vdd pmos_rvt l=20n nfin=1
Nna3 mb m x1 vss nmos_rvt l=20n nfin=2 $ 2 fins for the two-high stack
Nna4 x1 rstn vss vss nmos_rvt l=20n nfin=2
Nmf1 m mb y1 vdd pmos_rvt l=20n nfin=1
Nmf2 y1 clkb vdd vdd pmos_rvt l=20n nfin=1
Nmf3 m mb y2 vss nmos_rvt l=20n nfin=1
Nmf4 y2 clk vss vss nmos_rvt l=20n nfin=1
Ns1 mb clk s vss nmos_rvt l=20n nfin=1
Ns2 mb clkb s vdd pmos_rvt l=20n nfin=1
Nno1 z1 s vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins for the two-high stack
Nno2 q rst z1 vdd pmos_rvt l=20n nfin=2
Nno3 q s vss vss nmos_rvt l=20n nfin=1
Nno4 q rst vss vss nmos_rvt l=20n nfin=1
Nsf1 s q y3 vdd pmos_rvt l=20n nfin=1
Nsf2 y3 clk vdd vdd pmos_rvt l=20n nfin=1
Nsf3 s q y4 vss nmos_rvt l=20n nfin=1
Nsf4 y4 clkb vss vss nmos_rvt l=20n nfin=1
Cm m vss {0.15f*wscale}
Cmb mb vss {0.15f*wscale}
.ends

.subckt clk_div in rstn ck ckb ck4 ck4b ck4q ck4qb ck2 ck2b vdd vss
* input and slicer clock delay chain
Xin in n0 vdd vss clk_div_inv n=2 p=2
Xd1 n0 d1 vdd vss clk_div_inv n=4 p=3 $ 4n/3p cancels the rise-fall skew of the chain and splitter
Xd2 d1 d2 vdd vss clk_div_inv n=2 p=2
Xd3 d2 d3 vdd vss clk_div_inv n=2 p=2
Xd4 d3 d4 vdd vss clk_div_inv n=2 p=2

* split into ck and ckb, then taper to the slicers
Xsp d4 e1 e1b vdd vss clk_div_split n1=2 n2=4 nx=1
Xp1 e1 e1b e2b e2 vdd vss clk_div_pair n=8 nx=2 $ fan-out of 3 into the drivers
Xp2 e2b e2 ckb ck vdd vss clk_div_pair n=24 nx=4 $ 24 fins drive two 4 fF slicer clk pins and wire

* divider clock, a branch of its own so that the divider state does not load the slicer chain
* Four extra inverters put the divided clocks 39 ps (ss_cold) to 26 ps (ff_hot) behind the slicer clock edge,
* so that each demux first rank samples near the middle of its slicer's output window. Gate delay tracks the slicer.
Xcd1 in cd1 vdd vss clk_div_inv n=2 p=2 $ same 2 fins as the rest of the branch, so in keeps its load
Xcd2 cd1 cd2 vdd vss clk_div_inv n=2 p=2 $ 2 fins
Xcd3 cd2 cd3 vdd vss clk_div_inv n=2 p=2 $ 2 fins
Xcd4 cd3 cd4 vdd vss clk_div_inv n=2 p=2 $ 2 fins
Xc1 cd4 c1 vdd vss clk_div_inv n=2 p=2
Xc2 c1 c2 vdd vss clk_div_inv n=2 p=2
Xc3 c2 c3 vdd vss clk_div_inv n=2 p=2 $ mirrors Xc2, so c3 rises half a strobe period after c2

* synchronise the reset release to c2 falling
Xr0 rstn r0 vdd vss clk_div_inv n=1 p=1
Xr1 r0 ra vdd vss clk_div_inv n=1 p=1
Xs1 vdd c1 c2 ra r0 y1 y1s vdd vss clk_div_dffr
Xs2 y1 c1 c2 ra r0 y2 y2s vdd vss clk_div_dffr
Xr2 y2 rb vdd vss clk_div_inv n=2 p=2 $ drives the reset of both dividers
Xr3 rb rsn vdd vss clk_div_inv n=2 p=2

* divide by 2 on c2 rising
Xf4 s4 c2 c1 rsn rb q4 s4 vdd vss clk_div_dffr
Xp4a s4 q4 a4 a4b vdd vss clk_div_pair n=2 nx=1 $ the flop's s and q are one gate apart
Xp4b a4 a4b ck4b ck4 vdd vss clk_div_pair n=6 nx=2 $ 6 fins drive 6 demux flops, the divide-by-4 flop and wire

* quadrature copy for the demuxes of the ck slicers: q4 taken on c3 rising, half a strobe period later
Xf4q q4 c3 c2 rsn rb q4q s4q vdd vss clk_div_dffr $ the flop of Xf4, reset with it
Xp4qa s4q q4q a4q a4qb vdd vss clk_div_pair n=2 nx=1 $ matches Xp4a
Xp4qb a4q a4qb ck4qb ck4q vdd vss clk_div_pair n=6 nx=2 $ matches Xp4b, so both first ranks see the same edge

* divide by 4 on ck4 falling
Xf2 s2 ck4b ck4 rsn rb q2 s2 vdd vss clk_div_dffr
Xp2a s2 q2 a2 a2b vdd vss clk_div_pair n=1 nx=1
Xp2b a2 a2b ck2b ck2 vdd vss clk_div_pair n=6 nx=2 $ 6 fins drive 24 demux flops and the logic

* wire loads
Cn0 n0 vss {0.15f*wscale}
Cd1 d1 vss {0.15f*wscale}
Cd2 d2 vss {0.15f*wscale}
Cd3 d3 vss {0.15f*wscale}
Cd4 d4 vss {0.15f*wscale}
Ccd1 cd1 vss {0.15f*wscale}
Ccd2 cd2 vss {0.15f*wscale}
Ccd3 cd3 vss {0.15f*wscale}
Ccd4 cd4 vss {0.15f*wscale}
Cc1 c1 vss {0.15f*wscale}
Cc2 c2 vss {0.15f*wscale}
Cc3 c3 vss {0.15f*wscale}
Ce1 e1 vss {0.15f*wscale}
Ce1b e1b vss {0.15f*wscale}
Ce2 e2 vss {0.15f*wscale}
Ce2b e2b vss {0.15f*wscale}
Cr0 r0 vss {0.15f*wscale}
Cra ra vss {0.15f*wscale}
Cy1 y1 vss {0.15f*wscale}
Cy2 y2 vss {0.15f*wscale}
Cy1s y1s vss {0.15f*wscale}
Cy2s y2s vss {0.15f*wscale}
Crb rb vss {0.15f*wscale}
Crsn rsn vss {0.15f*wscale}
Cq4 q4 vss {0.15f*wscale}
Cs4 s4 vss {0.15f*wscale}
Ca4 a4 vss {0.15f*wscale}
Ca4b a4b vss {0.15f*wscale}
Cq4q q4q vss {0.15f*wscale}
Cs4q s4q vss {0.15f*wscale}
Ca4q a4q vss {0.15f*wscale}
Ca4qb a4qb vss {0.15f*wscale}
Cq2 q2 vss {0.15f*wscale}
Cs2 s2 vss {0.15f*wscale}
Ca2 a2 vss {0.15f*wscale}
Ca2b a2b vss {0.15f*wscale}
.ends
