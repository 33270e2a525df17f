* delay_line behavioural stand-in
.subckt delay_line in out g0 g1 g2 g3 g4 g5 vdd vss
* binary value of the Gray code
Bb5 b5 vss v = v(g5,vss) > v(vdd,vss)/2 ? 1 : 0
Bb4 b4 vss v = (v(g4,vss) > v(vdd,vss)/2 ? 1 : 0) != v(b5,vss) ? 1 : 0
Bb3 b3 vss v = (v(g3,vss) > v(vdd,vss)/2 ? 1 : 0) != v(b4,vss) ? 1 : 0
Bb2 b2 vss v = (v(g2,vss) > v(vdd,vss)/2 ? 1 : 0) != v(b3,vss) ? 1 : 0
Bb1 b1 vss v = (v(g1,vss) > v(vdd,vss)/2 ? 1 : 0) != v(b2,vss) ? 1 : 0
Bb0 b0 vss v = (v(g0,vss) > v(vdd,vss)/2 ? 1 : 0) != v(b1,vss) ? 1 : 0
Bcode code vss v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5)
* RC stage whose resistance grows with the code, then a comparator
Bres in rc i = v(in,rc)/(500*(1 + v(code,vss)/10))
Crc rc vss 20f
Bsq sq vss v = v(vdd,vss)/2*(1 + tanh(30*(v(rc,vss) - v(vdd,vss)/2)))
Rlp sq out 1k
Clp out vss 3f
.ends delay_line
