* pam3_driver

* inverter
.subckt pam3_inv in out vdd vss n=1 p=1
Nn out in vss vss nmos_slvt l=20n nfin={n}
Np out in vdd vdd pmos_slvt l=20n nfin={p}
.ends pam3_inv

* two-input NAND for the static enables, minimum size because the codes and oe never switch in a run
.subckt pam3_nand2 a b out vdd vss
Nn1 out a x vss nmos_slvt l=20n nfin=2
Nn2 x b vss vss nmos_slvt l=20n nfin=2
Np1 out a vdd vdd pmos_slvt l=20n nfin=1
Np2 out b vdd vdd pmos_slvt l=20n nfin=1
Cx x vss {0.15f*wscale}
.ends pam3_nand2

* Pull-up segment gate, low (PMOS on) while d and the segment enable are high. NOR sized m with PMOS
* doubled for the stack, then an inverter of n and p fins onto the fins of the segment.
.subckt pam3_pu_seg db enb out vdd vss m=1 n=1 p=1
Nn1 x db vss vss nmos_slvt l=20n nfin={m}
Nn2 x enb vss vss nmos_slvt l=20n nfin={m}
Np1 y enb vdd vdd pmos_slvt l=20n nfin={2*m}
Np2 x db y vdd pmos_slvt l=20n nfin={2*m}
Nni out x vss vss nmos_slvt l=20n nfin={n}
Npi out x vdd vdd pmos_slvt l=20n nfin={p}
Cx x vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends pam3_pu_seg

* Pull-down segment gate, high (NMOS on) while d is low and the segment enable is high. NAND sized m with
* NMOS doubled for the stack, then an inverter of n and p fins onto the fins of the segment.
.subckt pam3_pd_seg db en out vdd vss m=1 n=1 p=1
Np1 x db vdd vdd pmos_slvt l=20n nfin={m}
Np2 x en vdd vdd pmos_slvt l=20n nfin={m}
Nn1 x db y vss nmos_slvt l=20n nfin={2*m}
Nn2 y en vss vss nmos_slvt l=20n nfin={2*m}
Nni out x vss vss nmos_slvt l=20n nfin={n}
Npi out x vdd vdd pmos_slvt l=20n nfin={p}
Cx x vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
.ends pam3_pd_seg

* One leg, 320 ohm either way after calibration. The resistor takes two thirds of it at tt, which is as much
* as the code range allows, because at ss_hot it grows 15 percent while the fins have half the strength
* that they have at ff_cold.
* The pull-down fins are stacked two high, each device with twice the fins. That halves the drain voltage
* of each device and so the rise of the small-signal resistance in the middle state, where the pull-down
* carries the most current. The stacks share one middle node, which is exact because every segment stacks
* two equal devices.
.subckt pam3_leg pad gpb gp0 gp1 gp2 gp3 gp4 gp5 gnb gn0 gn1 gn2 gn3 gn4 gn5 vdd vss
R1 pad x {215*rscale} $ 3.2 percent left at full code at ss_hot
Npb x gpb vdd vdd pmos_slvt l=20n nfin=29 $ base, 40 ohm at code 3 at ff_cold
Np0 x gp0 vdd vdd pmos_slvt l=20n nfin=2 $ LSB of 2 fins, 2.6 percent step at ff_cold
Np1 x gp1 vdd vdd pmos_slvt l=20n nfin=4
Np2 x gp2 vdd vdd pmos_slvt l=20n nfin=8
Np3 x gp3 vdd vdd pmos_slvt l=20n nfin=16
Np4 x gp4 vdd vdd pmos_slvt l=20n nfin=32
Np5 x gp5 vdd vdd pmos_slvt l=20n nfin=64 $ 155 fins at full code, 38.7 ohm at ss_hot
Nnbt x gnb m vss nmos_slvt l=20n nfin=54 $ base, 27 fins of a single device, 40 ohm at code 5 at ff_cold
Nn0t x gn0 m vss nmos_slvt l=20n nfin=3 $ LSB, 1.5 fins of a single device, 2.5 percent step at ff_cold
Nn1t x gn1 m vss nmos_slvt l=20n nfin=6
Nn2t x gn2 m vss nmos_slvt l=20n nfin=12
Nn3t x gn3 m vss nmos_slvt l=20n nfin=24
Nn4t x gn4 m vss nmos_slvt l=20n nfin=48
Nn5t x gn5 m vss nmos_slvt l=20n nfin=96
Nnbb m gnb vss vss nmos_slvt l=20n nfin=54
Nn0b m gn0 vss vss nmos_slvt l=20n nfin=3
Nn1b m gn1 vss vss nmos_slvt l=20n nfin=6
Nn2b m gn2 vss vss nmos_slvt l=20n nfin=12
Nn3b m gn3 vss vss nmos_slvt l=20n nfin=24
Nn4b m gn4 vss vss nmos_slvt l=20n nfin=48
Nn5b m gn5 vss vss nmos_slvt l=20n nfin=96
Cx x vss {0.15f*wscale}
Cm m vss {0.15f*wscale}
.ends pam3_leg

* four legs on one data input, with the predriver that they share
.subckt pam3_group d oeb oe enbp0 enbp1 enbp2 enbp3 enbp4 enbp5 enn0 enn1 enn2 enn3 enn4 enn5 pad vdd vss
* input buffer, fanout about 4 a stage
Xin1 d d1 vdd vss pam3_inv n=2 p=2 $ 0.3 fF on the data input
Xin2 d1 d2 vdd vss pam3_inv n=8 p=8
Xin3 d2 db vdd vss pam3_inv n=33 p=33 $ drives 14 segment gates, about 240 fins

* Each final inverter is sized near one fin per 10 fins of output gate. Its turn-on side is weaker than its
* turn-off side (pull-up n at half of p, pull-down p at 0.6 of n), so one side of a leg lets go before the
* other takes over. Without that skew both sides conducted for a few picoseconds at every edge, with 15 mA
* peaks from vdd to vss.

* pull-up segments
Xpb db oeb gpb vdd vss pam3_pu_seg m=3 n=6 p=12
Xp0 db enbp0 gp0 vdd vss pam3_pu_seg m=1 n=1 p=1
Xp1 db enbp1 gp1 vdd vss pam3_pu_seg m=1 n=1 p=2
Xp2 db enbp2 gp2 vdd vss pam3_pu_seg m=1 n=2 p=3
Xp3 db enbp3 gp3 vdd vss pam3_pu_seg m=2 n=3 p=6
Xp4 db enbp4 gp4 vdd vss pam3_pu_seg m=4 n=7 p=13
Xp5 db enbp5 gp5 vdd vss pam3_pu_seg m=7 n=13 p=26

* pull-down segments, each gate drives both devices of its stacks
Xnb db oe gnb vdd vss pam3_pd_seg m=11 n=43 p=26
Xn0 db enn0 gn0 vdd vss pam3_pd_seg m=1 n=2 p=2
Xn1 db enn1 gn1 vdd vss pam3_pd_seg m=2 n=5 p=3
Xn2 db enn2 gn2 vdd vss pam3_pd_seg m=3 n=10 p=6
Xn3 db enn3 gn3 vdd vss pam3_pd_seg m=5 n=19 p=12
Xn4 db enn4 gn4 vdd vss pam3_pd_seg m=10 n=38 p=23
Xn5 db enn5 gn5 vdd vss pam3_pd_seg m=20 n=77 p=47

* legs
Xleg0 pad gpb gp0 gp1 gp2 gp3 gp4 gp5 gnb gn0 gn1 gn2 gn3 gn4 gn5 vdd vss pam3_leg
Xleg1 pad gpb gp0 gp1 gp2 gp3 gp4 gp5 gnb gn0 gn1 gn2 gn3 gn4 gn5 vdd vss pam3_leg
Xleg2 pad gpb gp0 gp1 gp2 gp3 gp4 gp5 gnb gn0 gn1 gn2 gn3 gn4 gn5 vdd vss pam3_leg
Xleg3 pad gpb gp0 gp1 gp2 gp3 gp4 gp5 gnb gn0 gn1 gn2 gn3 gn4 gn5 vdd vss pam3_leg

* wire loads
Cd1 d1 vss {0.15f*wscale}
Cd2 d2 vss {0.15f*wscale}
Cdb db vss {0.15f*wscale}
Cgpb gpb vss {0.15f*wscale}
Cgp0 gp0 vss {0.15f*wscale}
Cgp1 gp1 vss {0.15f*wscale}
Cgp2 gp2 vss {0.15f*wscale}
Cgp3 gp3 vss {0.15f*wscale}
Cgp4 gp4 vss {0.15f*wscale}
Cgp5 gp5 vss {0.15f*wscale}
Cgnb gnb vss {0.15f*wscale}
Cgn0 gn0 vss {0.15f*wscale}
Cgn1 gn1 vss {0.15f*wscale}
Cgn2 gn2 vss {0.15f*wscale}
Cgn3 gn3 vss {0.15f*wscale}
Cgn4 gn4 vss {0.15f*wscale}
Cgn5 gn5 vss {0.15f*wscale}
.ends pam3_group

.subckt pam3_driver a b oe zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 pad vdd vss
* output enable
Xoe1 oe oeb vdd vss pam3_inv
Xoe2 oeb oen vdd vss pam3_inv

* pull-up segment enables, active low
Xep0 zp0 oen enbp0 vdd vss pam3_nand2
Xep1 zp1 oen enbp1 vdd vss pam3_nand2
Xep2 zp2 oen enbp2 vdd vss pam3_nand2
Xep3 zp3 oen enbp3 vdd vss pam3_nand2
Xep4 zp4 oen enbp4 vdd vss pam3_nand2
Xep5 zp5 oen enbp5 vdd vss pam3_nand2

* pull-down segment enables
Xen0 zn0 oen enbn0 vdd vss pam3_nand2
Xen1 zn1 oen enbn1 vdd vss pam3_nand2
Xen2 zn2 oen enbn2 vdd vss pam3_nand2
Xen3 zn3 oen enbn3 vdd vss pam3_nand2
Xen4 zn4 oen enbn4 vdd vss pam3_nand2
Xen5 zn5 oen enbn5 vdd vss pam3_nand2
Xei0 enbn0 enn0 vdd vss pam3_inv
Xei1 enbn1 enn1 vdd vss pam3_inv
Xei2 enbn2 enn2 vdd vss pam3_inv
Xei3 enbn3 enn3 vdd vss pam3_inv
Xei4 enbn4 enn4 vdd vss pam3_inv
Xei5 enbn5 enn5 vdd vss pam3_inv

* legs 0 to 3 on a, legs 4 to 7 on b
Xga a oeb oen enbp0 enbp1 enbp2 enbp3 enbp4 enbp5 enn0 enn1 enn2 enn3 enn4 enn5 pad vdd vss pam3_group
Xgb b oeb oen enbp0 enbp1 enbp2 enbp3 enbp4 enbp5 enn0 enn1 enn2 enn3 enn4 enn5 pad vdd vss pam3_group

* wire loads
Coeb oeb vss {0.15f*wscale}
Coen oen vss {0.15f*wscale}
Cenbp0 enbp0 vss {0.15f*wscale}
Cenbp1 enbp1 vss {0.15f*wscale}
Cenbp2 enbp2 vss {0.15f*wscale}
Cenbp3 enbp3 vss {0.15f*wscale}
Cenbp4 enbp4 vss {0.15f*wscale}
Cenbp5 enbp5 vss {0.15f*wscale}
Cenbn0 enbn0 vss {0.15f*wscale}
Cenbn1 enbn1 vss {0.15f*wscale}
Cenbn2 enbn2 vss {0.15f*wscale}
Cenbn3 enbn3 vss {0.15f*wscale}
Cenbn4 enbn4 vss {0.15f*wscale}
Cenbn5 enbn5 vss {0.15f*wscale}
Cenn0 enn0 vss {0.15f*wscale}
Cenn1 enn1 vss {0.15f*wscale}
Cenn2 enn2 vss {0.15f*wscale}
Cenn3 enn3 vss {0.15f*wscale}
Cenn4 enn4 vss {0.15f*wscale}
Cenn5 enn5 vss {0.15f*wscale}
.ends pam3_driver
