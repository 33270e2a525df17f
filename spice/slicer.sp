* StrongARM slicer with input buffers
.subckt slicer inp inn clk q qb vdd vss

* input buffers
* Each input drives a static inverter with a diode-connected load, so the shared amplifier output
* sees a constant gate load and the latch's kick stays on ap and an. Both inputs get the same
* buffer, so its level shift cancels and the DAC threshold still sets the trip on inp.
Nbpn ap inp vss vss nmos_lvt l=20n nfin=8 $ 8:12 holds the buffers' share of the offset sigma near 8 mV
Nbpp ap inp vdd vdd pmos_lvt l=20n nfin=12 $ p:n 3:2 puts the trip near vbias
Nbpln ap ap vss vss nmos_lvt l=20n nfin=3 $ 3:14 load: gain 1.5, output 0.37 to 0.40 V at mid input
Nbplp ap ap vdd vdd pmos_lvt l=20n nfin=14 $ strong p side lifts ap, so the latch pair keeps 0.26 V at +105 mV, ss_cold
Nbnn an inn vss vss nmos_lvt l=20n nfin=8 $ matches Nbpn
Nbnp an inn vdd vdd pmos_lvt l=20n nfin=12 $ matches Nbpp
Nbnln an an vss vss nmos_lvt l=20n nfin=3 $ matches Nbpln
Nbnlp an an vdd vdd pmos_lvt l=20n nfin=14 $ matches Nbplp

* clocked tail and input pair
* The buffers invert, so the pair takes an on the p side: x still falls when inp is above inn.
Ntail s clk vss vss nmos_lvt l=20n nfin=16 $ full clock swing, so lvt; 16 fins pull s down within the clock edge
Nin1 p an s vss nmos_slvt l=20n nfin=16 $ slvt for headroom at the 0.26 V buffer output of the highest thresholds; 16 fins hold its offset share near 8 mV
Nin2 r ap s vss nmos_slvt l=20n nfin=16 $ matches Nin1

* regeneration: x falls when inp is above inn
Nlx x y p vss nmos_slvt l=20n nfin=12 $ 12 fins: at low thresholds the pair sits high and this share dominated
Nly y x r vss nmos_slvt l=20n nfin=12 $ matches Nlx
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

* buffer output capacitors
* The latch pair's charge steps ap and an, and the buffers' Miller capacitance carries part of that
* step back to amp_out. 2.5 fF on each output roughly halves it; the decision instant on amp_out
* moves about 3 ps earlier and the resolve time does not change.
Chp ap vss {2.5f*cscale}
Chn an vss {2.5f*cscale} $ matches Chp, so the buffers stay matched

* wire loads
Cap ap vss {0.15f*wscale}
Can an vss {0.15f*wscale}
Cs s vss {0.15f*wscale}
Cp p vss {0.15f*wscale}
Cr r vss {0.15f*wscale}
Cx x vss {0.15f*wscale}
Cy y vss {0.15f*wscale}
Cxb xb vss {0.15f*wscale}
Cyb yb vss {0.15f*wscale}
.ends slicer
