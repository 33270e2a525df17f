* eq_amp test leaf
.subckt eq_amp in out vbias b0 b1 b2 vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
.ends eq_amp

.subckt trim_dac d0 d1 d2 d3 d4 d5 d6 ref out vdd vss
Rout ref out 1k
.ends trim_dac
