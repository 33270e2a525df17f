* rx_term

.subckt rx_term pad en vdd vss
* enable inverter
Nn1 enb en vss vss nmos_slvt l=20n nfin=8 $ 36 ps on the 57 fF PMOS gate, against coupling from the pad
Np1 enb en vdd vdd pmos_slvt l=20n nfin=8

* The resistor takes 32 of the 40 ohm so that the switch, 8 ohm at tt, moves the total by about
* 2 percent between 0.5 vdd and vdd.
Np2 x enb vdd vdd pmos_slvt l=20n nfin=840 $ 8 ohm at tt
R1 pad x {32*rscale}

* wire loads
Cenb enb vss {0.15f*wscale}
Cx x vss {0.15f*wscale}
.ends rx_term
