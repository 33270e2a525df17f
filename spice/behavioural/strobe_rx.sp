* strobe_rx behavioural stand-in
.subckt strobe_rx in out vdd vss
Bsq s vss v = v(vdd,vss)/2*(1 + tanh(40*(v(in,vss) - 0.75*v(vdd,vss))))
Rlp s out 1k
Clp out vss 5f
.ends strobe_rx
