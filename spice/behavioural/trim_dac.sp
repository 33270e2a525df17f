* trim_dac behavioural stand-in
.subckt trim_dac d0 d1 d2 d3 d4 d5 d6 ref out vdd vss
Bcode o vss v = v(ref,vss) + 3.2m*((v(d0,vss) > v(vdd,vss)/2 ? 1 : 0) + 2*(v(d1,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + 4*(v(d2,vss) > v(vdd,vss)/2 ? 1 : 0) + 8*(v(d3,vss) > v(vdd,vss)/2 ? 1 : 0) + 16*(v(d4,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + 32*(v(d5,vss) > v(vdd,vss)/2 ? 1 : 0) + 64*(v(d6,vss) > v(vdd,vss)/2 ? 1 : 0) - 64)
Rout o out 1k
Cout out vss 100f
.ends trim_dac
