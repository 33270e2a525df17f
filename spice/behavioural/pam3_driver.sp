* pam3_driver behavioural stand-in
.subckt pam3_driver a b oe zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 pad vdd vss
* open-circuit level from the count of legs pulling up
Bthev th vss v = (v(a,vss) > v(vdd,vss)/2 ? 0.5 : 0)*v(vdd,vss) + (v(b,vss) > v(vdd,vss)/2 ? 0.5 : 0)*v(vdd,vss)
Rsm th ths 1k
Csm ths vss 8f
Ebuf thb vss ths vss 1
Rout thb pad 40
.ends pam3_driver
