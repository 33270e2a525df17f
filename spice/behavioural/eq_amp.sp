* eq_amp behavioural stand-in
.subckt eq_amp in out vbias b0 b1 b2 vdd vss
* boost weight from the code
Bk k vss v = 0.09*((v(b0,vss) > v(vdd,vss)/2 ? 1 : 0) + 2*(v(b1,vss) > v(vdd,vss)/2 ? 1 : 0) + 4*(v(b2,vss) > v(vdd,vss)/2 ? 1 : 0))
Bdev dev vss v = v(in,vss) - 0.75*v(vdd,vss)
Chp dev hp 100f
Rhp hp vss 300
Bsum s vss v = v(vdd,vss)/2 + 0.16*tanh(5*(0.66*v(dev,vss) + v(k,vss)*v(hp,vss)))
Rlp s out 1k
Clp out vss 16f
Bvb vbias vss v = v(vdd,vss)/2
.ends eq_amp
