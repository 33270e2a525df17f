* tx_slice

.subckt tx_slice a b oe zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 pad vdd vss
Xdrv a b oe zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 pad vdd vss pam3_driver

* wire load to the pad
Cw_pad pad vss {1f*wscale}
.ends tx_slice
