* strobe_rx

* inverter
.subckt srx_inv a y vdd vss n=2 p=2
Nn y a vss vss nmos_slvt l=20n nfin={n}
Np y a vdd vdd pmos_slvt l=20n nfin={p}
.ends srx_inv

.subckt strobe_rx in out vdd vss

* level shift: 0.75 vdd at the pad onto the first stage's trip point (0.475 vdd)
Rup in m {11k*rscale}
Cff in m {8f*cscale} $ keeps 8 GHz at about 0.9 of the pad swing against the first stage's gate
Rlo m vss {19k*rscale}

* first stage, loaded by a diode-connected inverter so that it stays linear
X1 m a vdd vss srx_inv n=4 p=4 $ twice the load's fins, gain about 1.4
X1d a a vdd vss srx_inv

* self-biased gain stages; each coupling capacitor lets a stage sit at its own trip point
Cc1 a b {10f*cscale}
X2 b c vdd vss srx_inv
Rf2 c b {20k*rscale} $ with 10 fF the bias settles within about a nanosecond of start-up
Cc2 c d {10f*cscale}
X3 d e vdd vss srx_inv
Rf3 e d {20k*rscale}
Cc3 e g {10f*cscale}
X4 g h vdd vss srx_inv
Rf4 h g {20k*rscale}
Ridle g vss {1meg*rscale} $ lifts h by about 7 mV so that a quiet pad leaves out high, not at mid-rail

* output drivers
X5 h f vdd vss srx_inv n=3 p=3
X6 f out vdd vss srx_inv n=6 p=6 $ sized for the delay line's input stage and 1 fF of wire

* wire loads
Cw_m m vss {0.15f*wscale}
Cw_a a vss {0.15f*wscale}
Cw_b b vss {0.15f*wscale}
Cw_c c vss {0.15f*wscale}
Cw_d d vss {0.15f*wscale}
Cw_e e vss {0.15f*wscale}
Cw_g g vss {0.15f*wscale}
Cw_h h vss {0.15f*wscale}
Cw_f f vss {0.15f*wscale}
.ends strobe_rx
