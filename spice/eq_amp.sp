* Equalising amplifier

.subckt eq_amp in out vbias b0 b1 b2 vdd vss

* level-shift divider and first zero
* 0.651 maps the 0.75 vdd middle level onto the trip point; 5.2 kohm keeps the pad load small.
R1 in n0 {1825*rscale}
R2 n0 vss {3.4k*rscale}
C1 in n0 {2f*cscale} $ zero near 30 GHz cancels the pole of the n0 node

* fin ratio
* The chain's inverters are lvt. ASAP7 PMOS fins drive almost as much as NMOS fins, so the 2.5
* width ratio of the 65 nm design becomes p:n = 5:4 (1.25), which puts the trip point at 0.49 to
* 0.50 vdd at every corner. The output stage uses about 3:2 because its PMOS works at a small
* source-drain voltage when out is high; the extra fins even out the compression of the upper
* and lower levels. One-fin feedback inverters are 1:1, the smallest step there is.

* stacked transconductors
* A single 20 nm fin loses half its intrinsic gain from ss_cold to ff_hot (gm/gds of 30 to 45
* against 14 to 22), and with a diode load that costs each stage about 5% of its gain. The
* transconductors of stages 1, 4 and 5 are therefore two devices in series with twice the fins,
* which keeps gm and raises the output resistance, so that their gain moves by less than 0.3 dB
* from ss_cold to ff_hot. Stages 2 and 3 stay single because stacks there lowered the budget's
* ss_cold eye by 3 to 5 mV, and stage 6 because a stack puts four times the gate capacitance on
* n5 and costs 3 dB of peaking at ss_cold. The middle node of each stack is shared diffusion and
* carries no wire load.

* stage 1: attenuates the pad swing before the chain
Ntn1a n1 n0 s1n vss nmos_lvt l=20n nfin=28 $ 28:36 in stacks of two against a 16:20 load: gain about 0.8
Ntn1b s1n n0 vss vss nmos_lvt l=20n nfin=28
Ntp1a n1 n0 s1p vdd pmos_lvt l=20n nfin=36
Ntp1b s1p n0 vdd vdd pmos_lvt l=20n nfin=36
Nln1 n1 n1 vss vss nmos_lvt l=20n nfin=16 $ large load keeps n1 within +-35 mV
Nlp1 n1 n1 vdd vdd pmos_lvt l=20n nfin=20

* stages 2 to 5: the interleaved core
Ntn2 n2 n1 vss vss nmos_lvt l=20n nfin=6 $ 6:8 over 4:5, stage gain 1.5
Ntp2 n2 n1 vdd vdd pmos_lvt l=20n nfin=8
Nln2 n2 n2 vss vss nmos_lvt l=20n nfin=4 $ pole near 25 GHz at ss with the next stage and feedback on it
Nlp2 n2 n2 vdd vdd pmos_lvt l=20n nfin=5
Ntn3 n3 n2 vss vss nmos_lvt l=20n nfin=6 $ as stage 2
Ntp3 n3 n2 vdd vdd pmos_lvt l=20n nfin=8
Nln3 n3 n3 vss vss nmos_lvt l=20n nfin=4
Nlp3 n3 n3 vdd vdd pmos_lvt l=20n nfin=5
Ntn4a n4 n3 s4n vss nmos_lvt l=20n nfin=12 $ 12:16 in stacks of two over 4:5
Ntn4b s4n n3 vss vss nmos_lvt l=20n nfin=12
Ntp4a n4 n3 s4p vdd pmos_lvt l=20n nfin=16
Ntp4b s4p n3 vdd vdd pmos_lvt l=20n nfin=16
Nln4 n4 n4 vss vss nmos_lvt l=20n nfin=4
Nlp4 n4 n4 vdd vdd pmos_lvt l=20n nfin=5
Ntn5a n5 n4 s5n vss nmos_lvt l=20n nfin=12 $ as stage 4
Ntn5b s5n n4 vss vss nmos_lvt l=20n nfin=12
Ntp5a n5 n4 s5p vdd pmos_lvt l=20n nfin=16
Ntp5b s5p n4 vdd vdd pmos_lvt l=20n nfin=16
Nln5 n5 n5 vss vss nmos_lvt l=20n nfin=4
Nlp5 n5 n5 vdd vdd pmos_lvt l=20n nfin=5

* stage 6: drives the four slicers
Ntn6 out n5 vss vss nmos_lvt l=20n nfin=20 $ gain about 3 turns +-45 mV at n5 into +-115 mV
Ntp6 out n5 vdd vdd pmos_lvt l=20n nfin=29
Nln6 out out vss vss nmos_lvt l=20n nfin=6 $ with 7 fF of slicers and wire, the output pole sits near 12 GHz at ss
Nlp6 out out vdd vdd pmos_lvt l=20n nfin=9

* trip-point replica for the trim DACs
Nrn vbias vbias vss vss nmos_lvt l=20n nfin=6 $ same inverter as the output load
Nrp vbias vbias vdd vdd pmos_lvt l=20n nfin=9

* boost code complements
Ncn0 b0n b0 vss vss nmos_rvt l=20n nfin=1 $ static, only switch gates to drive
Ncp0 b0n b0 vdd vdd pmos_rvt l=20n nfin=1
Ncn1 b1n b1 vss vss nmos_rvt l=20n nfin=1
Ncp1 b1n b1 vdd vdd pmos_rvt l=20n nfin=1
Ncn2 b2n b2 vss vss nmos_rvt l=20n nfin=1
Ncp2 b2n b2 vdd vdd pmos_rvt l=20n nfin=1

* feedback banks
* Each feedback inverter sees its tap through R_h: a fixed 350 ohm and three segments, each
* shorted by a transmission gate while its bit is 0. The MSB segment is placed at the tap end
* so that the switch capacitance sits behind the larger resistance as the code grows, which
* keeps the peaking monotonic in the code. C_h sets the feedback pole with R_h.

* loop 0: n2 into the divider node, keeps the first transconductor's input small
Rh0 n2 r0a {350*rscale}
Rh0c r0a r0b {4k*rscale}
Nsn0c r0a b2n r0b vss nmos_slvt l=20n nfin=8 $ 8 fins: three in series stay near 2 kohm at code 0
Nsp0c r0a b2 r0b vdd pmos_slvt l=20n nfin=8
Rh0b r0b r0c {2k*rscale}
Nsn0b r0b b1n r0c vss nmos_slvt l=20n nfin=8
Nsp0b r0b b1 r0c vdd pmos_slvt l=20n nfin=8
Rh0a r0c g0 {1k*rscale}
Nsn0a r0c b0n g0 vss nmos_slvt l=20n nfin=8
Nsp0a r0c b0 g0 vdd pmos_slvt l=20n nfin=8
Ch0 g0 vss {1f*cscale}
* The loop gain is this transconductance times the divider's 1.19 kohm, so it tracks the divider
* only as far as Rf0 outweighs 1/gm. With slvt fins and 900 ohm, Rf0 is 54 to 66% of the
* transconductor's resistance over the corners and the loop gain stays between 1.4 and 1.6.
* lvt fins at 556 ohm gave 39 to 52% and a loop gain from 1.6 to 2.0.
Nfn0 n0 g0 f0n vss nmos_slvt l=20n nfin=32 $ slvt leaves headroom for the 70 to 130 mV drop on Rf0
Nfp0 n0 g0 f0p vdd pmos_slvt l=20n nfin=41 $ 41 fins put its trip on the chain's: out within 7 mV of vbias at tt
Rf0n f0n vss {900*rscale} $ equal on both sides, so the trip point stays put
Rf0p vdd f0p {900*rscale}

* loop 1: n3 into n1
Rh1 n3 r1a {350*rscale}
Rh1c r1a r1b {16k*rscale}
Nsn1c r1a b2n r1b vss nmos_slvt l=20n nfin=8
Nsp1c r1a b2 r1b vdd pmos_slvt l=20n nfin=8
Rh1b r1b r1c {8k*rscale}
Nsn1b r1b b1n r1c vss nmos_slvt l=20n nfin=8
Nsp1b r1b b1 r1c vdd pmos_slvt l=20n nfin=8
Rh1a r1c g1 {4k*rscale}
Nsn1a r1c b0n g1 vss nmos_slvt l=20n nfin=8
Nsp1a r1c b0 g1 vdd pmos_slvt l=20n nfin=8
Ch1 g1 vss {1f*cscale}
Nfn1 n1 g1 vss vss nmos_lvt l=20n nfin=1 $ a quarter of the 4:5 load: loop gain near 0.5
Nfp1 n1 g1 vdd vdd pmos_lvt l=20n nfin=1

* loop 2: n4 into n2
Rh2 n4 r2a {350*rscale}
Rh2c r2a r2b {16k*rscale}
Nsn2c r2a b2n r2b vss nmos_slvt l=20n nfin=8
Nsp2c r2a b2 r2b vdd pmos_slvt l=20n nfin=8
Rh2b r2b r2c {8k*rscale}
Nsn2b r2b b1n r2c vss nmos_slvt l=20n nfin=8
Nsp2b r2b b1 r2c vdd pmos_slvt l=20n nfin=8
Rh2a r2c g2 {4k*rscale}
Nsn2a r2c b0n g2 vss nmos_slvt l=20n nfin=8
Nsp2a r2c b0 g2 vdd pmos_slvt l=20n nfin=8
Ch2 g2 vss {1f*cscale}
Nfn2 n2 g2 vss vss nmos_lvt l=20n nfin=1 $ as loop 1
Nfp2 n2 g2 vdd vdd pmos_lvt l=20n nfin=1

* loop 3: n5 into n3
Rh3 n5 r3a {350*rscale}
Rh3c r3a r3b {16k*rscale}
Nsn3c r3a b2n r3b vss nmos_slvt l=20n nfin=8
Nsp3c r3a b2 r3b vdd pmos_slvt l=20n nfin=8
Rh3b r3b r3c {8k*rscale}
Nsn3b r3b b1n r3c vss nmos_slvt l=20n nfin=8
Nsp3b r3b b1 r3c vdd pmos_slvt l=20n nfin=8
Rh3a r3c g3 {4k*rscale}
Nsn3a r3c b0n g3 vss nmos_slvt l=20n nfin=8
Nsp3a r3c b0 g3 vdd pmos_slvt l=20n nfin=8
Ch3 g3 vss {1f*cscale}
Nfn3 n3 g3 vss vss nmos_lvt l=20n nfin=1 $ as loop 1
Nfp3 n3 g3 vdd vdd pmos_lvt l=20n nfin=1

* loop 4: out into n4, linearises the output stage
Rh4 out r4a {350*rscale}
Rh4c r4a r4b {24k*rscale}
Nsn4c r4a b2n r4b vss nmos_slvt l=20n nfin=8
Nsp4c r4a b2 r4b vdd pmos_slvt l=20n nfin=8
Rh4b r4b r4c {12k*rscale}
Nsn4b r4b b1n r4c vss nmos_slvt l=20n nfin=8
Nsp4b r4b b1 r4c vdd pmos_slvt l=20n nfin=8
Rh4a r4c g4 {6k*rscale}
Nsn4a r4c b0n g4 vss nmos_slvt l=20n nfin=8
Nsp4a r4c b0 g4 vdd pmos_slvt l=20n nfin=8
Ch4 g4 vss {1f*cscale}
Nfn4 n4 g4 vss vss nmos_lvt l=20n nfin=1 $ one fin is enough against the 3x output swing
Nfp4 n4 g4 vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cwn0 n0 vss {0.15f*wscale}
Cwn1 n1 vss {0.15f*wscale}
Cwn2 n2 vss {0.15f*wscale}
Cwn3 n3 vss {0.15f*wscale}
Cwn4 n4 vss {0.15f*wscale}
Cwn5 n5 vss {0.15f*wscale}
Cwb0n b0n vss {0.15f*wscale}
Cwb1n b1n vss {0.15f*wscale}
Cwb2n b2n vss {0.15f*wscale}
Cwf0n f0n vss {0.15f*wscale}
Cwf0p f0p vss {0.15f*wscale}
Cwr0a r0a vss {0.15f*wscale}
Cwr0b r0b vss {0.15f*wscale}
Cwr0c r0c vss {0.15f*wscale}
Cwg0 g0 vss {0.15f*wscale}
Cwr1a r1a vss {0.15f*wscale}
Cwr1b r1b vss {0.15f*wscale}
Cwr1c r1c vss {0.15f*wscale}
Cwg1 g1 vss {0.15f*wscale}
Cwr2a r2a vss {0.15f*wscale}
Cwr2b r2b vss {0.15f*wscale}
Cwr2c r2c vss {0.15f*wscale}
Cwg2 g2 vss {0.15f*wscale}
Cwr3a r3a vss {0.15f*wscale}
Cwr3b r3b vss {0.15f*wscale}
Cwr3c r3c vss {0.15f*wscale}
Cwg3 g3 vss {0.15f*wscale}
Cwr4a r4a vss {0.15f*wscale}
Cwr4b r4b vss {0.15f*wscale}
Cwr4c r4c vss {0.15f*wscale}
Cwg4 g4 vss {0.15f*wscale}
.ends eq_amp
