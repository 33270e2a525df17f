* eq_amp

.subckt eq_amp in out vbias b0 b1 b2 vdd vss

* level-shift divider from the pad
R1 in n0 {1750*rscale} $ upper leg; 1.75k over 3.4k maps 0.75 vdd onto about 0.5 vdd, 5.2 kohm in all
R2 n0 vss {3.4k*rscale} $ lower leg of the level-shift divider
C1 in n0 {2f*cscale} $ feed-forward across the upper leg; first zero, keeps the divider flat against the first gate

* six gm/gm stages, each loaded by a diode-connected inverter
Ng1n n1 n0 vss vss nmos_lvt l=20n nfin=14 $ 14 fins: input stage sets the noise and loads the divider lightly
Ng1p n1 n0 vdd vdd pmos_lvt l=20n nfin=18 $ 18 fins: P:N of 9:7 for a trip point near mid-rail
Nl1n n1 n1 vss vss nmos_lvt l=20n nfin=18 $ load slightly larger than gm: first stage gain about 0.8
Nl1p n1 n1 vdd vdd pmos_lvt l=20n nfin=22 $ same 9:7 ratio as the transconductor
Ng2n n2 n1 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: middle stages kept small so that their nodes stay fast
Ng2p n2 n1 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins, ratio 4:3 for the trip point
Nl2n n2 n2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: gm/gm gain of 1.5 in the middle stages
Nl2p n2 n2 vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins
Ng3n n3 n2 vss vss nmos_lvt l=20n nfin=6
Ng3p n3 n2 vdd vdd pmos_lvt l=20n nfin=8
Nl3n n3 n3 vss vss nmos_lvt l=20n nfin=4
Nl3p n3 n3 vdd vdd pmos_lvt l=20n nfin=5
Ng4n n4 n3 vss vss nmos_lvt l=20n nfin=6
Ng4p n4 n3 vdd vdd pmos_lvt l=20n nfin=8
Nl4n n4 n4 vss vss nmos_lvt l=20n nfin=4
Nl4p n4 n4 vdd vdd pmos_lvt l=20n nfin=5
Ng5n n5 n4 vss vss nmos_lvt l=20n nfin=6
Ng5p n5 n4 vdd vdd pmos_lvt l=20n nfin=8
Nl5n n5 n5 vss vss nmos_lvt l=20n nfin=4
Nl5p n5 n5 vdd vdd pmos_lvt l=20n nfin=5
Ng6n out n5 vss vss nmos_lvt l=20n nfin=20 $ 20 fins: output stage drives four slicers and the wire
Ng6p out n5 vdd vdd pmos_lvt l=20n nfin=27 $ 27 fins, ratio 4:3
Nl6n out out vss vss nmos_lvt l=20n nfin=6 $ 6 fins: output gain about 3 sets the overall DC gain with the feedback
Nl6p out out vdd vdd pmos_lvt l=20n nfin=10 $ 10 fins

* boost code inverters
Nb0n b0n b0 vss vss nmos_rvt l=20n nfin=1 $ code inverters, minimum size: static
Nb0p b0n b0 vdd vdd pmos_rvt l=20n nfin=1
Nb1n b1n b1 vss vss nmos_rvt l=20n nfin=1
Nb1p b1n b1 vdd vdd pmos_rvt l=20n nfin=1
Nb2n b2n b2 vss vss nmos_rvt l=20n nfin=1
Nb2p b2n b2 vdd vdd pmos_rvt l=20n nfin=1

* interleaved active feedback: R_h bank in series with each feedback inverter input
* loop 0: stage 2 output back to the divider node
Rh00 n2 h0a {250*rscale} $ fixed part of R_h, sets the peaking at code 0
Rh01 h0a h0b {7000.0*rscale} $ R_h bit 0, bypassed by the switch below when b0 is low
Nh00n h0a b0n h0b vss nmos_slvt l=20n nfin=6 $ 6-fin slvt transmission gate, on-resistance well below the 7 kohm bit
Nh00p h0a b0 h0b vdd pmos_slvt l=20n nfin=6
Rh02 h0b h0c {14000.0*rscale} $ R_h bit 1
Nh01n h0b b1n h0c vss nmos_slvt l=20n nfin=6
Nh01p h0b b1 h0c vdd pmos_slvt l=20n nfin=6
Rh03 h0c h0d {28000.0*rscale} $ R_h bit 2
Nh02n h0c b2n h0d vss nmos_slvt l=20n nfin=6
Nh02p h0c b2 h0d vdd pmos_slvt l=20n nfin=6
Nf0n n0 h0d f0sn vss nmos_lvt l=20n nfin=32 $ 32 fins with 417 ohm degeneration: the strongest loop, back onto the divider node
Nf0p n0 h0d f0sp vdd pmos_lvt l=20n nfin=40 $ 40 fins
Rf0n f0sn vss {416.6666666666667*rscale} $ source degeneration linearises the first feedback inverter
Rf0p vdd f0sp {416.6666666666667*rscale}

* loop 1: stage 3 output back to stage 1 output
Rh10 n3 h1a {250*rscale}
Rh11 h1a h1b {7000*rscale}
Nh10n h1a b0n h1b vss nmos_slvt l=20n nfin=6
Nh10p h1a b0 h1b vdd pmos_slvt l=20n nfin=6
Rh12 h1b h1c {14000*rscale}
Nh11n h1b b1n h1c vss nmos_slvt l=20n nfin=6
Nh11p h1b b1 h1c vdd pmos_slvt l=20n nfin=6
Rh13 h1c h1d {28000*rscale}
Nh12n h1c b2n h1d vss nmos_slvt l=20n nfin=6
Nh12p h1c b2 h1d vdd pmos_slvt l=20n nfin=6
Nf1n n1 h1d vss vss nmos_lvt l=20n nfin=1 $ 1-fin feedback inverters: light loops, peaking set by R_h and the gate load
Nf1p n1 h1d vdd vdd pmos_lvt l=20n nfin=1

* loop 2: stage 4 output back to stage 2 output
Rh20 n4 h2a {250*rscale}
Rh21 h2a h2b {7000*rscale}
Nh20n h2a b0n h2b vss nmos_slvt l=20n nfin=6
Nh20p h2a b0 h2b vdd pmos_slvt l=20n nfin=6
Rh22 h2b h2c {14000*rscale}
Nh21n h2b b1n h2c vss nmos_slvt l=20n nfin=6
Nh21p h2b b1 h2c vdd pmos_slvt l=20n nfin=6
Rh23 h2c h2d {28000*rscale}
Nh22n h2c b2n h2d vss nmos_slvt l=20n nfin=6
Nh22p h2c b2 h2d vdd pmos_slvt l=20n nfin=6
Nf2n n2 h2d vss vss nmos_lvt l=20n nfin=1
Nf2p n2 h2d vdd vdd pmos_lvt l=20n nfin=1

* loop 3: stage 5 output back to stage 3 output
Rh30 n5 h3a {250*rscale}
Rh31 h3a h3b {7000*rscale}
Nh30n h3a b0n h3b vss nmos_slvt l=20n nfin=6
Nh30p h3a b0 h3b vdd pmos_slvt l=20n nfin=6
Rh32 h3b h3c {14000*rscale}
Nh31n h3b b1n h3c vss nmos_slvt l=20n nfin=6
Nh31p h3b b1 h3c vdd pmos_slvt l=20n nfin=6
Rh33 h3c h3d {28000*rscale}
Nh32n h3c b2n h3d vss nmos_slvt l=20n nfin=6
Nh32p h3c b2 h3d vdd pmos_slvt l=20n nfin=6
Nf3n n3 h3d vss vss nmos_lvt l=20n nfin=1
Nf3p n3 h3d vdd vdd pmos_lvt l=20n nfin=1

* loop 4: amplifier output back to stage 4 output
Rh40 out h4a {250*rscale}
Rh41 h4a h4b {12250.0*rscale}
Nh40n h4a b0n h4b vss nmos_slvt l=20n nfin=6
Nh40p h4a b0 h4b vdd pmos_slvt l=20n nfin=6
Rh42 h4b h4c {24500.0*rscale}
Nh41n h4b b1n h4c vss nmos_slvt l=20n nfin=6
Nh41p h4b b1 h4c vdd pmos_slvt l=20n nfin=6
Rh43 h4c h4d {49000.0*rscale}
Nh42n h4c b2n h4d vss nmos_slvt l=20n nfin=6
Nh42p h4c b2 h4d vdd pmos_slvt l=20n nfin=6
Nf4n n4 h4d vss vss nmos_lvt l=20n nfin=1
Nf4p n4 h4d vdd vdd pmos_lvt l=20n nfin=1

* replica trip point for the threshold DACs
Nrn vbias vbias vss vss nmos_lvt l=20n nfin=6 $ replica of the output load inverter at the same fin ratio: vbias tracks the output middle level
Nrp vbias vbias vdd vdd pmos_lvt l=20n nfin=10 $ 10 fins, ratio as the output load

* wire loads
Cw0 n0 vss {0.15f*wscale}
Cw1 n1 vss {0.15f*wscale}
Cw2 n2 vss {0.15f*wscale}
Cw3 n3 vss {0.15f*wscale}
Cw4 n4 vss {0.15f*wscale}
Cw5 n5 vss {0.15f*wscale}
Cw6 b0n vss {0.15f*wscale}
Cw7 b1n vss {0.15f*wscale}
Cw8 b2n vss {0.15f*wscale}
Cw9 h0a vss {0.15f*wscale}
Cw10 h0b vss {0.15f*wscale}
Cw11 h0c vss {0.15f*wscale}
Cw12 h0d vss {0.15f*wscale}
Cw13 h1a vss {0.15f*wscale}
Cw14 h1b vss {0.15f*wscale}
Cw15 h1c vss {0.15f*wscale}
Cw16 h1d vss {0.15f*wscale}
Cw17 h2a vss {0.15f*wscale}
Cw18 h2b vss {0.15f*wscale}
Cw19 h2c vss {0.15f*wscale}
Cw20 h2d vss {0.15f*wscale}
Cw21 h3a vss {0.15f*wscale}
Cw22 h3b vss {0.15f*wscale}
Cw23 h3c vss {0.15f*wscale}
Cw24 h3d vss {0.15f*wscale}
Cw25 h4a vss {0.15f*wscale}
Cw26 h4b vss {0.15f*wscale}
Cw27 h4c vss {0.15f*wscale}
Cw28 h4d vss {0.15f*wscale}
.ends eq_amp
