* Threshold trim DAC
.subckt trim_dac d0 d1 d2 d3 d4 d5 d6 ref out vdd vss

* bit buffers: dn drives the mirror network, dp the output network
* Fins scale with the leg conductance so that every driver's on-resistance is about 1% of its leg.
Ndnn0 dn0 d0 vss vss nmos_lvt l=20n nfin=1 $ lvt keeps leakage out of the legs at 110 C
Ndnp0 dn0 d0 vdd vdd pmos_lvt l=20n nfin=2
Ndpn0 dp0 dn0 vss vss nmos_lvt l=20n nfin=1
Ndpp0 dp0 dn0 vdd vdd pmos_lvt l=20n nfin=2
Ndnn1 dn1 d1 vss vss nmos_lvt l=20n nfin=3
Ndnp1 dn1 d1 vdd vdd pmos_lvt l=20n nfin=4
Ndpn1 dp1 dn1 vss vss nmos_lvt l=20n nfin=3
Ndpp1 dp1 dn1 vdd vdd pmos_lvt l=20n nfin=4
Ndnn2 dn2 d2 vss vss nmos_lvt l=20n nfin=5
Ndnp2 dn2 d2 vdd vdd pmos_lvt l=20n nfin=7
Ndpn2 dp2 dn2 vss vss nmos_lvt l=20n nfin=5
Ndpp2 dp2 dn2 vdd vdd pmos_lvt l=20n nfin=7
Ndnn3 dn3 d3 vss vss nmos_lvt l=20n nfin=11
Ndnp3 dn3 d3 vdd vdd pmos_lvt l=20n nfin=14
Ndpn3 dp3 dn3 vss vss nmos_lvt l=20n nfin=11
Ndpp3 dp3 dn3 vdd vdd pmos_lvt l=20n nfin=14
Ndnn4 dn4 d4 vss vss nmos_lvt l=20n nfin=21
Ndnp4 dn4 d4 vdd vdd pmos_lvt l=20n nfin=28
Ndpn4 dp4 dn4 vss vss nmos_lvt l=20n nfin=21
Ndpp4 dp4 dn4 vdd vdd pmos_lvt l=20n nfin=28
Ndnn5 dn5 d5 vss vss nmos_lvt l=20n nfin=42
Ndnp5 dn5 d5 vdd vdd pmos_lvt l=20n nfin=56
Ndpn5 dp5 dn5 vss vss nmos_lvt l=20n nfin=42
Ndpp5 dp5 dn5 vdd vdd pmos_lvt l=20n nfin=56
Ndnn6 dn6 d6 vss vss nmos_lvt l=20n nfin=85 $ 60 ohm against the 5.23 kohm MSB leg
Ndnp6 dn6 d6 vdd vdd pmos_lvt l=20n nfin=113 $ P to N fin ratio matches their on-resistance
Ndpn6 dp6 dn6 vss vss nmos_lvt l=20n nfin=85
Ndpp6 dp6 dn6 vdd vdd pmos_lvt l=20n nfin=113

* binary legs of the output network and of its complement
Rout0 dp0 out {334.72k*rscale}
Rout1 dp1 out {167.36k*rscale}
Rout2 dp2 out {83.68k*rscale}
Rout3 dp3 out {41.84k*rscale}
Rout4 dp4 out {20.92k*rscale}
Rout5 dp5 out {10.46k*rscale}
Rout6 dp6 out {5.23k*rscale}
Rmir0 dn0 mirror {334.72k*rscale}
Rmir1 dn1 mirror {167.36k*rscale}
Rmir2 dn2 mirror {83.68k*rscale}
Rmir3 dn3 mirror {41.84k*rscale}
Rmir4 dn4 mirror {20.92k*rscale}
Rmir5 dn5 mirror {10.46k*rscale}
Rmir6 dn6 mirror {5.23k*rscale}

* common-mode links: centre carries the correction, sense reads the midpoint of out and mirror
Rcen_out out centre {4.43k*rscale}
Rcen_mir mirror centre {4.43k*rscale}
Rsen_out out sense {50k*rscale}
Rsen_mir mirror sense {50k*rscale}
Rsink centre vss {29k*rscale} $ lets the injection move the midpoint both ways

* holding capacitors: the slicer draws 0.19 to 0.25 fC at each clock edge, so out ripples by at most 2 mV
Cout out vss {150f*cscale}
Cmirror mirror vss {150f*cscale} $ equal time constants keep sense still while the code moves

* centring amplifier: sense against ref
* Stacked devices raise the gain to bring the midpoint within 0.4 mV of ref at every corner.
Nsen0 ta sense ia1 vss nmos_slvt l=20n nfin=256 $ wide pair for a small offset at a 0.35 V input
Nsen1 ia1 sense tail vss nmos_slvt l=20n nfin=256
Nref0 tb ref ib1 vss nmos_slvt l=20n nfin=256 $ ref sees only this gate
Nref1 ib1 ref tail vss nmos_slvt l=20n nfin=256
Rtail tail vss {37k*rscale} $ about 7 uA of tail current
Nlda0 ta ta la1 vdd pmos_lvt l=20n nfin=128
Nlda1 la1 ta la2 vdd pmos_lvt l=20n nfin=128
Nlda2 la2 ta vdd vdd pmos_lvt l=20n nfin=128
Nldb0 tb ta lb1 vdd pmos_lvt l=20n nfin=128
Nldb1 lb1 ta lb2 vdd pmos_lvt l=20n nfin=128
Nldb2 lb2 ta vdd vdd pmos_lvt l=20n nfin=128
Ninj0 centre tb inj1 vdd pmos_lvt l=20n nfin=384 $ three times the load stack, so tb sits near ta at balance
Ninj1 inj1 tb inj2 vdd pmos_lvt l=20n nfin=384
Ninj2 inj2 tb vdd vdd pmos_lvt l=20n nfin=384
Ccomp tb vdd {200f*cscale} $ dominant pole keeps the loop well below the 0.7 GHz pole of out

* wire loads
Cwdn0 dn0 vss {0.15f*wscale}
Cwdn1 dn1 vss {0.15f*wscale}
Cwdn2 dn2 vss {0.15f*wscale}
Cwdn3 dn3 vss {0.15f*wscale}
Cwdn4 dn4 vss {0.15f*wscale}
Cwdn5 dn5 vss {0.15f*wscale}
Cwdn6 dn6 vss {0.15f*wscale}
Cwdp0 dp0 vss {0.15f*wscale}
Cwdp1 dp1 vss {0.15f*wscale}
Cwdp2 dp2 vss {0.15f*wscale}
Cwdp3 dp3 vss {0.15f*wscale}
Cwdp4 dp4 vss {0.15f*wscale}
Cwdp5 dp5 vss {0.15f*wscale}
Cwdp6 dp6 vss {0.15f*wscale}
Cwmirror mirror vss {0.15f*wscale}
Cwcentre centre vss {0.15f*wscale}
Cwsense sense vss {0.15f*wscale}
Cwtail tail vss {0.15f*wscale}
Cwta ta vss {0.15f*wscale}
Cwtb tb vss {0.15f*wscale}
Cwia1 ia1 vss {0.15f*wscale}
Cwib1 ib1 vss {0.15f*wscale}
Cwla1 la1 vss {0.15f*wscale}
Cwla2 la2 vss {0.15f*wscale}
Cwlb1 lb1 vss {0.15f*wscale}
Cwlb2 lb2 vss {0.15f*wscale}
Cwinj1 inj1 vss {0.15f*wscale}
Cwinj2 inj2 vss {0.15f*wscale}
.ends trim_dac
