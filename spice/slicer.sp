* StrongARM slicer
.subckt slicer inp inn clk q qb vdd vss

* clocked tail and input pair
Ntail s clk vss vss nmos_lvt l=20n nfin=16 $ full clock swing, so lvt; 16 fins pull s down within the clock edge
Nin1 p inp s vss nmos_slvt l=20n nfin=12 $ slvt for headroom at a 0.33 V common mode; 12 fins hold offset sigma near 11 mV
Nin2 r inn s vss nmos_slvt l=20n nfin=12 $ matches Nin1

* regeneration: x falls when inp is above inn
Nlx x y p vss nmos_slvt l=20n nfin=4 $ 4 fins keep its offset share near 3 mV
Nly y x r vss nmos_slvt l=20n nfin=4 $ matches Nlx
Nlpx x y vdd vdd pmos_slvt l=20n nfin=4 $ restores the losing side to vdd
Nlpy y x vdd vdd pmos_slvt l=20n nfin=4 $ matches Nlpx

* precharge while clk is low
Npcx x clk vdd vdd pmos_slvt l=20n nfin=2 $ recharges x within the 62.5 ps low phase at ss
Npcy y clk vdd vdd pmos_slvt l=20n nfin=2 $ matches Npcx
Npcp p clk vdd vdd pmos_slvt l=20n nfin=2 $ clears p, so no decision is remembered
Npcr r clk vdd vdd pmos_slvt l=20n nfin=2 $ matches Npcp

* buffers keep the load on x and y equal whatever q holds
Nixp xb x vdd vdd pmos_slvt l=20n nfin=4 $ fast rise of xb when x falls
Nixn xb x vss vss nmos_slvt l=20n nfin=2 $ resets xb in precharge, which has time
Niyp yb y vdd vdd pmos_slvt l=20n nfin=4 $ matches Nixp
Niyn yb y vss vss nmos_slvt l=20n nfin=2 $ matches Nixn

* set and reset drivers, sized for 2 fF of wire on q in the doubled-wire study
Nqu q x vdd vdd pmos_lvt l=20n nfin=8 $ sets q directly from x; lvt stays off while x and y dip together
Nqd q yb vss vss nmos_slvt l=20n nfin=4 $ clears q from yb
Nbu qb y vdd vdd pmos_lvt l=20n nfin=8 $ matches Nqu
Nbd qb xb vss vss nmos_slvt l=20n nfin=4 $ matches Nqd

* keeper holds q and qb through precharge
Nkqp q qb vdd vdd pmos_rvt l=20n nfin=1 $ rvt single fin, weak against the drivers
Nkqn q qb vss vss nmos_rvt l=20n nfin=1 $ weak
Nkbp qb q vdd vdd pmos_rvt l=20n nfin=1 $ weak
Nkbn qb q vss vss nmos_rvt l=20n nfin=1 $ weak

* wire loads
Cs s vss {0.15f*wscale}
Cp p vss {0.15f*wscale}
Cr r vss {0.15f*wscale}
Cx x vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
Cxb xb vss {0.15f*wscale}
Cyb yb vss {0.15f*wscale}
.ends slicer
