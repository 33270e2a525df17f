* zq_front

* inverter; the segment gates take about one fin per 10 fins that they drive, so that a replica
* settles within 400 ps of a code change
.subckt zq_inv in out vdd vss n=1 p=1
Nn out in vss vss nmos_slvt l=20n nfin={n}
Np out in vdd vdd pmos_slvt l=20n nfin={p}
.ends zq_inv

* two-input NAND sized m, NMOS doubled for the stack
.subckt zq_nand2 a b out vdd vss m=1
Nn1 out a x vss nmos_slvt l=20n nfin={2*m}
Nn2 x b vss vss nmos_slvt l=20n nfin={2*m}
Np1 out a vdd vdd pmos_slvt l=20n nfin={m}
Np2 out b vdd vdd pmos_slvt l=20n nfin={m}
Cx x vss {0.15f*wscale}
.ends zq_nand2

* Transmission gate onto the comparator input. It carries no DC current, because inp sees only the
* slicer's gate, so its resistance drops out of the comparison.
.subckt zq_switch a b on onb vdd vss
Nn a on b vss nmos_slvt l=20n nfin=4 $ 4 fins: inp settles to 0.1 percent within 400 ps at ss_hot
Np a onb b vdd pmos_slvt l=20n nfin=4 $ matches Nn, so the switch conducts at vdd/2 at every corner
.ends zq_switch

* One leg of pam3_driver, device for device. A replica must stay equal to pam3_leg, so a change there
* is copied here.
.subckt zq_leg pad gpb gp0 gp1 gp2 gp3 gp4 gp5 gnb gn0 gn1 gn2 gn3 gn4 gn5 vdd vss
R1 pad x {215*rscale} $ the leg resistor follows rscale, as in the driver
Npb x gpb vdd vdd pmos_slvt l=20n nfin=29
Np0 x gp0 vdd vdd pmos_slvt l=20n nfin=2
Np1 x gp1 vdd vdd pmos_slvt l=20n nfin=4
Np2 x gp2 vdd vdd pmos_slvt l=20n nfin=8
Np3 x gp3 vdd vdd pmos_slvt l=20n nfin=16
Np4 x gp4 vdd vdd pmos_slvt l=20n nfin=32
Np5 x gp5 vdd vdd pmos_slvt l=20n nfin=64
Nnbt x gnb m vss nmos_slvt l=20n nfin=54
Nn0t x gn0 m vss nmos_slvt l=20n nfin=3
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
.ends zq_leg

* Pull-down gates of a replica: each segment on while its code bit and the enable are high
.subckt zq_pd_gates en c0 c1 c2 c3 c4 c5 gnb gn0 gn1 gn2 gn3 gn4 gn5 vdd vss
Xb1 en enb vdd vss zq_inv n=2 p=2
Xb2 enb gnb vdd vss zq_inv n=11 p=11 $ 108 gate fins of the base stack
Xa0 c0 en g0b vdd vss zq_nand2
Xa1 c1 en g1b vdd vss zq_nand2
Xa2 c2 en g2b vdd vss zq_nand2
Xa3 c3 en g3b vdd vss zq_nand2
Xa4 c4 en g4b vdd vss zq_nand2 m=2
Xa5 c5 en g5b vdd vss zq_nand2 m=3
Xi0 g0b gn0 vdd vss zq_inv n=1 p=1
Xi1 g1b gn1 vdd vss zq_inv n=1 p=1
Xi2 g2b gn2 vdd vss zq_inv n=3 p=3
Xi3 g3b gn3 vdd vss zq_inv n=5 p=5
Xi4 g4b gn4 vdd vss zq_inv n=10 p=10
Xi5 g5b gn5 vdd vss zq_inv n=19 p=19
Cenb enb vss {0.15f*wscale}
Cg0b g0b vss {0.15f*wscale}
Cg1b g1b vss {0.15f*wscale}
Cg2b g2b vss {0.15f*wscale}
Cg3b g3b vss {0.15f*wscale}
Cg4b g4b vss {0.15f*wscale}
Cg5b g5b vss {0.15f*wscale}
.ends zq_pd_gates

.subckt zq_front zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 sel_pu null rzq inp inn vdd vss
* phase decode: pd_on reads rzq, pu_on reads the pull-up node, null reads the reference
Xsel sel_pu selb vdd vss zq_inv
Xnul null nullb vdd vss zq_inv
Xpd1 selb nullb pd_onb vdd vss zq_nand2
Xpd2 pd_onb pd_on vdd vss zq_inv n=2 p=2 $ fans out to seven gates and a switch
Xpu1 sel_pu nullb pu_onb vdd vss zq_nand2
Xpu2 pu_onb pu_on vdd vss zq_inv n=3 p=3 $ fans out to 14 gates and a switch

* reference at vdd/2; the ratio of two equal resistors does not follow rscale
Rtop vdd inn {20k*rscale} $ 17 uA at tt
Rbot inn vss {20k*rscale}
Cinn inn vss {200f*cscale} $ holds inn against the DAC's and slicer's kick, corner near 80 MHz

* pull-down replica against the bench's reference at rzq, on while rzq is read
Xgd pd_on zn0 zn1 zn2 zn3 zn4 zn5 gnb_d gn0_d gn1_d gn2_d gn3_d gn4_d gn5_d vdd vss zq_pd_gates
Xleg_d rzq vdd vdd vdd vdd vdd vdd vdd gnb_d gn0_d gn1_d gn2_d gn3_d gn4_d gn5_d vdd vss zq_leg

* pull-up replica against a second pull-down replica at the pull-down code, on while that node is read
Xgu pu_on zn0 zn1 zn2 zn3 zn4 zn5 gnb_u gn0_u gn1_u gn2_u gn3_u gn4_u gn5_u vdd vss zq_pd_gates
Xleg_pd pu_node vdd vdd vdd vdd vdd vdd vdd gnb_u gn0_u gn1_u gn2_u gn3_u gn4_u gn5_u vdd vss zq_leg
Xpb pu_on gpb_u vdd vss zq_inv n=3 p=3 $ 29 gate fins of the base
Xp0 zp0 pu_on gp0_u vdd vss zq_nand2
Xp1 zp1 pu_on gp1_u vdd vss zq_nand2
Xp2 zp2 pu_on gp2_u vdd vss zq_nand2
Xp3 zp3 pu_on gp3_u vdd vss zq_nand2 m=2
Xp4 zp4 pu_on gp4_u vdd vss zq_nand2 m=3
Xp5 zp5 pu_on gp5_u vdd vss zq_nand2 m=6 $ 64 gate fins
Xleg_pu pu_node gpb_u gp0_u gp1_u gp2_u gp3_u gp4_u gp5_u vss vss vss vss vss vss vss vdd vss zq_leg

* comparator input selection
Xsw_d rzq inp pd_on pd_onb vdd vss zq_switch
Xsw_u pu_node inp pu_on pu_onb vdd vss zq_switch
Xsw_n inn inp null nullb vdd vss zq_switch
Cinp inp vss {10f*cscale} $ holds inp against the slicer's kick, which its input buffers already keep small

* wire loads
Cselb selb vss {0.15f*wscale}
Cnullb nullb vss {0.15f*wscale}
Cpd_onb pd_onb vss {0.15f*wscale}
Cpd_on pd_on vss {0.15f*wscale}
Cpu_onb pu_onb vss {0.15f*wscale}
Cpu_on pu_on vss {0.15f*wscale}
Cpu_node pu_node vss {0.15f*wscale}
Cgnb_d gnb_d vss {0.15f*wscale}
Cgn0_d gn0_d vss {0.15f*wscale}
Cgn1_d gn1_d vss {0.15f*wscale}
Cgn2_d gn2_d vss {0.15f*wscale}
Cgn3_d gn3_d vss {0.15f*wscale}
Cgn4_d gn4_d vss {0.15f*wscale}
Cgn5_d gn5_d vss {0.15f*wscale}
Cgnb_u gnb_u vss {0.15f*wscale}
Cgn0_u gn0_u vss {0.15f*wscale}
Cgn1_u gn1_u vss {0.15f*wscale}
Cgn2_u gn2_u vss {0.15f*wscale}
Cgn3_u gn3_u vss {0.15f*wscale}
Cgn4_u gn4_u vss {0.15f*wscale}
Cgn5_u gn5_u vss {0.15f*wscale}
Cgpb_u gpb_u vss {0.15f*wscale}
Cgp0_u gp0_u vss {0.15f*wscale}
Cgp1_u gp1_u vss {0.15f*wscale}
Cgp2_u gp2_u vss {0.15f*wscale}
Cgp3_u gp3_u vss {0.15f*wscale}
Cgp4_u gp4_u vss {0.15f*wscale}
Cgp5_u gp5_u vss {0.15f*wscale}
.ends zq_front
