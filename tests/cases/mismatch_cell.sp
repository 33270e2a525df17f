* two-stage test cell for the mismatch draws
.subckt pair_cell inp inn out vdd vss
Ntail s bias vss vss nmos_lvt l=20n nfin=8 $ tail
Nin1 a inp s vss nmos_slvt l=20n nfin=4
Nin2 out inn s vss nmos_slvt l=20n
+ nfin=16 $ wide side
Nld1 a a vdd vdd pmos_lvt l=20n nfin=2
Nld2 out a vdd vdd pmos_lvt l=20n nfin=2
Rb bias vdd {10k*rscale}
Cs s vss {0.15f*wscale}
.ends pair_cell
