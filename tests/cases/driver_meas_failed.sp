* measurements that fail: a WHEN never met and a missing vector
V1 a 0 pulse(0 0.7 10p 10p 10p 100p 200p)
R1 a b 50
C1 b 0 10f
.meas tran v_hi_m avg v(b) from=100p to=150p
.meas tran itx_hi_m when v(b)=2
.meas tran itxs_hi_m avg v(nosuch) from=100p to=150p
.control
set num_threads=1
tran 1p 600p
quit
.endc
.end
