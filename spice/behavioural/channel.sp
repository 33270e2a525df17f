* channel behavioural stand-in
.subckt channel v_near v_far a_near a_far b_near b_far s_near s_far
Xs s_near s_far line_rc
Xv v_near v_far line_rc
Xa a_near a_far line_rc
Xb b_near b_far line_rc
* capacitive far-end coupling
Cxa a_far v_far 4f
Cxb b_far v_far 4f
.ends channel
.subckt line_rc near far
Cn near 0 180f
T1 near 0 m1 0 z0=40 td=150p
R1 m1 m2 6
C1 m2 0 60f
R2 m2 far 6
Cf far 0 180f
.ends line_rc
