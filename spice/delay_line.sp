* delay_line

* inverter for the code logic
.subckt dl_inv a y vdd vss
Nn y a vss vss nmos_slvt l=20n nfin=2
Np y a vdd vdd pmos_slvt l=20n nfin=2
.ends dl_inv

* driver of a row or column line, which fans out to eight or more unit gates
.subckt dl_inv2 a y vdd vss
Nn y a vss vss nmos_slvt l=20n nfin=4
Np y a vdd vdd pmos_slvt l=20n nfin=4
.ends dl_inv2

* chain stage, P one fin up on N so that rise and fall match
.subckt dl_stage a y vdd vss n=3 p=4
Nn y a vss vss nmos_slvt l=20n nfin={n}
Np y a vdd vdd pmos_slvt l=20n nfin={p}
.ends dl_stage

* row and column gates below drive their inverted line to up to 14 unit gates directly

* two-input NAND
.subckt dl_nand2 a b y vdd vss
Nn1 y a x vss nmos_slvt l=20n nfin=4
Nn2 x b vss vss nmos_slvt l=20n nfin=4
Np1 y a vdd vdd pmos_slvt l=20n nfin=2
Np2 y b vdd vdd pmos_slvt l=20n nfin=2
Cx x vss {0.15f*wscale}
.ends dl_nand2

* three-input NAND
.subckt dl_nand3 a b c y vdd vss
Nn1 y a x1 vss nmos_slvt l=20n nfin=5
Nn2 x1 b x2 vss nmos_slvt l=20n nfin=5
Nn3 x2 c vss vss nmos_slvt l=20n nfin=5
Np1 y a vdd vdd pmos_slvt l=20n nfin=2
Np2 y b vdd vdd pmos_slvt l=20n nfin=2
Np3 y c vdd vdd pmos_slvt l=20n nfin=2
Cx1 x1 vss {0.15f*wscale}
Cx2 x2 vss {0.15f*wscale}
.ends dl_nand3

* two-input NOR
.subckt dl_nor2 a b y vdd vss
Nn1 y a vss vss nmos_slvt l=20n nfin=2
Nn2 y b vss vss nmos_slvt l=20n nfin=2
Np1 x a vdd vdd pmos_slvt l=20n nfin=4
Np2 y b x vdd pmos_slvt l=20n nfin=4
Cx x vss {0.15f*wscale}
.ends dl_nor2

* three-input NOR
.subckt dl_nor3 a b c y vdd vss
Nn1 y a vss vss nmos_slvt l=20n nfin=2
Nn2 y b vss vss nmos_slvt l=20n nfin=2
Nn3 y c vss vss nmos_slvt l=20n nfin=2
Np1 x1 a vdd vdd pmos_slvt l=20n nfin=5
Np2 x2 b x1 vdd pmos_slvt l=20n nfin=5
Np3 y c x2 vdd pmos_slvt l=20n nfin=5
Cx1 x1 vss {0.15f*wscale}
Cx2 x2 vss {0.15f*wscale}
.ends dl_nor3

* y = not (a or (b and c))
.subckt dl_aoi21 a b c y vdd vss
Nna y a vss vss nmos_slvt l=20n nfin=2
Nnb y b x vss nmos_slvt l=20n nfin=4
Nnc x c vss vss nmos_slvt l=20n nfin=4
Npa y a w vdd pmos_slvt l=20n nfin=4
Npb w b vdd vdd pmos_slvt l=20n nfin=4
Npc w c vdd vdd pmos_slvt l=20n nfin=4
Cx x vss {0.15f*wscale}
Cw w vss {0.15f*wscale}
.ends dl_aoi21

* y = not (a and (b or c))
.subckt dl_oai21 a b c y vdd vss
Nna y a x vss nmos_slvt l=20n nfin=4
Nnb x b vss vss nmos_slvt l=20n nfin=4
Nnc x c vss vss nmos_slvt l=20n nfin=4
Npa y a vdd vdd pmos_slvt l=20n nfin=2
Npb y b w vdd pmos_slvt l=20n nfin=4
Npc w c vdd vdd pmos_slvt l=20n nfin=4
Cx x vss {0.15f*wscale}
Cw w vss {0.15f*wscale}
.ends dl_oai21

* enable driver; every unit has its own, so that the hold on the enable line is the same at every code
.subckt dl_hold a y vdd vss n=4 p=4
Nn y a vss vss nmos_slvt l=20n nfin={n}
Np y a vdd vdd pmos_slvt l=20n nfin={p}
.ends dl_hold

* N load: gate on the chain, channel on enable k, inverted while k is low
.subckt dl_nvar k n vss
Nv k n k vss nmos_slvt l=20n nfin=24 $ 24 fins give about 2.3 ps a unit at ff_cold
Ck k vss {1f*cscale+0.15f*wscale}
.ends dl_nvar

* P load: gate on the chain, channel on enable k, inverted while k is high
.subckt dl_pvar k n vdd
Nv k n k vdd pmos_slvt l=20n nfin=21 $ 21 fins match the N load's step at tt
Ck k vdd {1f*cscale+0.15f*wscale}
.ends dl_pvar

* N unit of a middle row: on when hi or (lo and c), from the inverted lines
.subckt dl_unit_n nhi nlo nc n vdd vss
Nna t nhi x vss nmos_slvt l=20n nfin=2
Nnb x nlo vss vss nmos_slvt l=20n nfin=2
Nnc x nc vss vss nmos_slvt l=20n nfin=2
Npa t nhi vdd vdd pmos_slvt l=20n nfin=2
Npb t nlo w vdd pmos_slvt l=20n nfin=2
Npc w nc vdd vdd pmos_slvt l=20n nfin=2
Xk t k vdd vss dl_hold n=4 p=2
Xv k n vss dl_nvar
Cx x vss {0.15f*wscale}
Cw w vss {0.15f*wscale}
Ct t vss {0.15f*wscale}
.ends dl_unit_n

* N unit of the first row: on when hi or c
.subckt dl_unit_n0 nhi nc n vdd vss
Nna t nhi x vss nmos_slvt l=20n nfin=2
Nnc x nc vss vss nmos_slvt l=20n nfin=2
Npa t nhi vdd vdd pmos_slvt l=20n nfin=2
Npc t nc vdd vdd pmos_slvt l=20n nfin=2
Xk t k vdd vss dl_hold n=4 p=2
Xv k n vss dl_nvar
Cx x vss {0.15f*wscale}
Ct t vss {0.15f*wscale}
.ends dl_unit_n0

* N unit of the last row: on when lo and c
.subckt dl_unit_n7 nlo nc n vdd vss
Nnb t nlo vss vss nmos_slvt l=20n nfin=2
Nnc t nc vss vss nmos_slvt l=20n nfin=2
Npb w nlo vdd vdd pmos_slvt l=20n nfin=2
Npc t nc w vdd pmos_slvt l=20n nfin=2
Xk t k vdd vss dl_hold n=4 p=2
Xv k n vss dl_nvar
Cw w vss {0.15f*wscale}
Ct t vss {0.15f*wscale}
.ends dl_unit_n7

* N unit that takes a whole row's threshold
.subckt dl_unit_nr h n vdd vss
Xk h k vdd vss dl_hold n=4 p=2
Xv k n vss dl_nvar
.ends dl_unit_nr

* P unit of a middle row: on when hi or (lo and c)
.subckt dl_unit_p hi lo c n vdd vss
Nna t hi vss vss nmos_slvt l=20n nfin=2
Nnb t lo x vss nmos_slvt l=20n nfin=2
Nnc x c vss vss nmos_slvt l=20n nfin=2
Npa t hi w vdd pmos_slvt l=20n nfin=2
Npb w lo vdd vdd pmos_slvt l=20n nfin=2
Npc w c vdd vdd pmos_slvt l=20n nfin=2
Xk t k vdd vss dl_hold n=2 p=4
Xv k n vdd dl_pvar
Cx x vss {0.15f*wscale}
Cw w vss {0.15f*wscale}
Ct t vss {0.15f*wscale}
.ends dl_unit_p

* P unit that takes a whole row's threshold
.subckt dl_unit_pr nh n vdd vss
Xk nh k vdd vss dl_hold n=2 p=4
Xv k n vdd dl_pvar
.ends dl_unit_pr

.subckt delay_line in out g0 g1 g2 g3 g4 g5 vdd vss

* code complements
Xi0 g0 g0b vdd vss dl_inv
Xi1 g1 g1b vdd vss dl_inv
Xi3 g3 g3b vdd vss dl_inv
Xi4 g4 g4b vdd vss dl_inv

* row thresholds from the high Gray bits: h_r high when the code reaches 8r
Xr1 g5 g4 g3 nh1 vdd vss dl_nor3
Xr2 g5 g4 nh2 vdd vss dl_nor2
Xr3 g5 g4 g3b nh3 vdd vss dl_aoi21
Xr4 g5 nh4 vdd vss dl_inv2
Xr5 g5 g3 g4b nh5 vdd vss dl_oai21
Xr6 g5 g4b nh6 vdd vss dl_nand2
Xr7 g5 g4b g3b nh7 vdd vss dl_nand3
Xh1 nh1 h1 vdd vss dl_inv2
Xh2 nh2 h2 vdd vss dl_inv2
Xh3 nh3 h3 vdd vss dl_inv2
Xh4 nh4 h4 vdd vss dl_inv2
Xh5 nh5 h5 vdd vss dl_inv2
Xh6 nh6 h6 vdd vss dl_inv2
Xh7 nh7 h7 vdd vss dl_inv2

* column thresholds from the low Gray bits alone, the same functions as the rows: c_c high
* when the low bits, read as Gray, reach c. Odd rows fill in reverse (serpentine), so the
* columns hold still when the code crosses a row and no unit glitches there.
Xc1 g2 g1 g0 nc1 vdd vss dl_nor3
Xc2 g2 g1 nc2 vdd vss dl_nor2
Xc3 g2 g1 g0b nc3 vdd vss dl_aoi21
Xc4 g2 nc4 vdd vss dl_inv2
Xc5 g2 g0 g1b nc5 vdd vss dl_oai21
Xc6 g2 g1b nc6 vdd vss dl_nand2
Xc7 g2 g1b g0b nc7 vdd vss dl_nand3
Xc1i nc1 c1 vdd vss dl_inv2
Xc2i nc2 c2 vdd vss dl_inv2
Xc3i nc3 c3 vdd vss dl_inv2
Xc4i nc4 c4 vdd vss dl_inv2
Xc5i nc5 c5 vdd vss dl_inv2
Xc6i nc6 c6 vdd vss dl_inv2
Xc7i nc7 c7 vdd vss dl_inv2

* thermometer units: unit u = 8r + c is on when the code reaches u and loads node
* ((u - 1) mod 22) + 1. Even rows take column c, odd rows the complement of column 8 - c.
* Units 23 to 44 are P loads, the rest N loads.
Xu1 nh1 nc1 n1 vdd vss dl_unit_n0
Xu2 nh1 nc2 n2 vdd vss dl_unit_n0
Xu3 nh1 nc3 n3 vdd vss dl_unit_n0
Xu4 nh1 nc4 n4 vdd vss dl_unit_n0
Xu5 nh1 nc5 n5 vdd vss dl_unit_n0
Xu6 nh1 nc6 n6 vdd vss dl_unit_n0
Xu7 nh1 nc7 n7 vdd vss dl_unit_n0
Xu8 h1 n8 vdd vss dl_unit_nr
Xu9 nh2 nh1 c7 n9 vdd vss dl_unit_n
Xu10 nh2 nh1 c6 n10 vdd vss dl_unit_n
Xu11 nh2 nh1 c5 n11 vdd vss dl_unit_n
Xu12 nh2 nh1 c4 n12 vdd vss dl_unit_n
Xu13 nh2 nh1 c3 n13 vdd vss dl_unit_n
Xu14 nh2 nh1 c2 n14 vdd vss dl_unit_n
Xu15 nh2 nh1 c1 n15 vdd vss dl_unit_n
Xu16 h2 n16 vdd vss dl_unit_nr
Xu17 nh3 nh2 nc1 n17 vdd vss dl_unit_n
Xu18 nh3 nh2 nc2 n18 vdd vss dl_unit_n
Xu19 nh3 nh2 nc3 n19 vdd vss dl_unit_n
Xu20 nh3 nh2 nc4 n20 vdd vss dl_unit_n
Xu21 nh3 nh2 nc5 n21 vdd vss dl_unit_n
Xu22 nh3 nh2 nc6 n22 vdd vss dl_unit_n
Xu23 h3 h2 c7 n1 vdd vss dl_unit_p
Xu24 nh3 n2 vdd vss dl_unit_pr
Xu25 h4 h3 nc7 n3 vdd vss dl_unit_p
Xu26 h4 h3 nc6 n4 vdd vss dl_unit_p
Xu27 h4 h3 nc5 n5 vdd vss dl_unit_p
Xu28 h4 h3 nc4 n6 vdd vss dl_unit_p
Xu29 h4 h3 nc3 n7 vdd vss dl_unit_p
Xu30 h4 h3 nc2 n8 vdd vss dl_unit_p
Xu31 h4 h3 nc1 n9 vdd vss dl_unit_p
Xu32 nh4 n10 vdd vss dl_unit_pr
Xu33 h5 h4 c1 n11 vdd vss dl_unit_p
Xu34 h5 h4 c2 n12 vdd vss dl_unit_p
Xu35 h5 h4 c3 n13 vdd vss dl_unit_p
Xu36 h5 h4 c4 n14 vdd vss dl_unit_p
Xu37 h5 h4 c5 n15 vdd vss dl_unit_p
Xu38 h5 h4 c6 n16 vdd vss dl_unit_p
Xu39 h5 h4 c7 n17 vdd vss dl_unit_p
Xu40 nh5 n18 vdd vss dl_unit_pr
Xu41 h6 h5 nc7 n19 vdd vss dl_unit_p
Xu42 h6 h5 nc6 n20 vdd vss dl_unit_p
Xu43 h6 h5 nc5 n21 vdd vss dl_unit_p
Xu44 h6 h5 nc4 n22 vdd vss dl_unit_p
Xu45 nh6 nh5 c3 n1 vdd vss dl_unit_n
Xu46 nh6 nh5 c2 n2 vdd vss dl_unit_n
Xu47 nh6 nh5 c1 n3 vdd vss dl_unit_n
Xu48 h6 n4 vdd vss dl_unit_nr
Xu49 nh7 nh6 nc1 n5 vdd vss dl_unit_n
Xu50 nh7 nh6 nc2 n6 vdd vss dl_unit_n
Xu51 nh7 nh6 nc3 n7 vdd vss dl_unit_n
Xu52 nh7 nh6 nc4 n8 vdd vss dl_unit_n
Xu53 nh7 nh6 nc5 n9 vdd vss dl_unit_n
Xu54 nh7 nh6 nc6 n10 vdd vss dl_unit_n
Xu55 nh7 nh6 nc7 n11 vdd vss dl_unit_n
Xu56 h7 n12 vdd vss dl_unit_nr
Xu57 nh7 c7 n13 vdd vss dl_unit_n7
Xu58 nh7 c6 n14 vdd vss dl_unit_n7
Xu59 nh7 c5 n15 vdd vss dl_unit_n7
Xu60 nh7 c4 n16 vdd vss dl_unit_n7
Xu61 nh7 c3 n17 vdd vss dl_unit_n7
Xu62 nh7 c2 n18 vdd vss dl_unit_n7
Xu63 nh7 c1 n19 vdd vss dl_unit_n7

* chain: input buffer, 22 loaded stages, output driver
Xs0 in n0 vdd vss dl_stage n=2 p=3
Xs1 n0 n1 vdd vss dl_stage
Xs2 n1 n2 vdd vss dl_stage
Xs3 n2 n3 vdd vss dl_stage
Xs4 n3 n4 vdd vss dl_stage
Xs5 n4 n5 vdd vss dl_stage
Xs6 n5 n6 vdd vss dl_stage
Xs7 n6 n7 vdd vss dl_stage
Xs8 n7 n8 vdd vss dl_stage
Xs9 n8 n9 vdd vss dl_stage
Xs10 n9 n10 vdd vss dl_stage
Xs11 n10 n11 vdd vss dl_stage
Xs12 n11 n12 vdd vss dl_stage
Xs13 n12 n13 vdd vss dl_stage
Xs14 n13 n14 vdd vss dl_stage
Xs15 n14 n15 vdd vss dl_stage
Xs16 n15 n16 vdd vss dl_stage
Xs17 n16 n17 vdd vss dl_stage
Xs18 n17 n18 vdd vss dl_stage
Xs19 n18 n19 vdd vss dl_stage
Xs20 n19 n20 vdd vss dl_stage
Xs21 n20 n21 vdd vss dl_stage
Xs22 n21 n22 vdd vss dl_stage
Xs23 n22 out vdd vss dl_stage n=4 p=5

* wire loads
Cw_g0b g0b vss {0.15f*wscale}
Cw_g1b g1b vss {0.15f*wscale}
Cw_g3b g3b vss {0.15f*wscale}
Cw_g4b g4b vss {0.15f*wscale}
Cw_nh1 nh1 vss {0.15f*wscale}
Cw_nh2 nh2 vss {0.15f*wscale}
Cw_nh3 nh3 vss {0.15f*wscale}
Cw_nh4 nh4 vss {0.15f*wscale}
Cw_nh5 nh5 vss {0.15f*wscale}
Cw_nh6 nh6 vss {0.15f*wscale}
Cw_nh7 nh7 vss {0.15f*wscale}
Cw_h1 h1 vss {0.15f*wscale}
Cw_h2 h2 vss {0.15f*wscale}
Cw_h3 h3 vss {0.15f*wscale}
Cw_h4 h4 vss {0.15f*wscale}
Cw_h5 h5 vss {0.15f*wscale}
Cw_h6 h6 vss {0.15f*wscale}
Cw_h7 h7 vss {0.15f*wscale}
Cw_nc1 nc1 vss {0.15f*wscale}
Cw_nc2 nc2 vss {0.15f*wscale}
Cw_nc3 nc3 vss {0.15f*wscale}
Cw_nc4 nc4 vss {0.15f*wscale}
Cw_nc5 nc5 vss {0.15f*wscale}
Cw_nc6 nc6 vss {0.15f*wscale}
Cw_nc7 nc7 vss {0.15f*wscale}
Cw_c1 c1 vss {0.15f*wscale}
Cw_c2 c2 vss {0.15f*wscale}
Cw_c3 c3 vss {0.15f*wscale}
Cw_c4 c4 vss {0.15f*wscale}
Cw_c5 c5 vss {0.15f*wscale}
Cw_c6 c6 vss {0.15f*wscale}
Cw_c7 c7 vss {0.15f*wscale}
Cw_n0 n0 vss {0.15f*wscale}
Cw_n1 n1 vss {0.15f*wscale}
Cw_n2 n2 vss {0.15f*wscale}
Cw_n3 n3 vss {0.15f*wscale}
Cw_n4 n4 vss {0.15f*wscale}
Cw_n5 n5 vss {0.15f*wscale}
Cw_n6 n6 vss {0.15f*wscale}
Cw_n7 n7 vss {0.15f*wscale}
Cw_n8 n8 vss {0.15f*wscale}
Cw_n9 n9 vss {0.15f*wscale}
Cw_n10 n10 vss {0.15f*wscale}
Cw_n11 n11 vss {0.15f*wscale}
Cw_n12 n12 vss {0.15f*wscale}
Cw_n13 n13 vss {0.15f*wscale}
Cw_n14 n14 vss {0.15f*wscale}
Cw_n15 n15 vss {0.15f*wscale}
Cw_n16 n16 vss {0.15f*wscale}
Cw_n17 n17 vss {0.15f*wscale}
Cw_n18 n18 vss {0.15f*wscale}
Cw_n19 n19 vss {0.15f*wscale}
Cw_n20 n20 vss {0.15f*wscale}
Cw_n21 n21 vss {0.15f*wscale}
Cw_n22 n22 vss {0.15f*wscale}
.ends delay_line
