* Package and board channel

* Skin effect of one section
* Every line is a ladder of four lumped sections of 5 ps each and a lossless T line that carries the
* rest of the delay. The loss was fitted with the delay taken out, so each section's resistance comes
* close to its reactance (R/wL = 0.9 at 8 GHz). Skin and dielectric loss are split evenly at 8 GHz,
* which keeps R/L near G/C and the trace near 40 ohm (|S11| below -18 dB up to 20 GHz).
* Each R-L pair adds resistance above its corner R/(2 pi L). The corners at 0.49, 3.1 and 16 GHz
* follow R proportional to sqrt(f) from 1 to 20 GHz.
.subckt channel_skin a b
R0 a x1 0.125 $ 0.5 ohm DC over four sections keeps the pad levels within 1% of the lossless ones
R1 x1 x2 3.4 $ low skin step, 3.4 ohm above 0.49 GHz
L1 x1 x2 1.1n $ corner 3.4/(2 pi 1.1n) = 0.49 GHz
R2 x2 x3 2.5 $ middle skin step
L2 x2 x3 130p $ corner 3.1 GHz
R3 x3 b 11 $ high skin step, sets most of the 8 to 20 GHz conductor loss
L3 x3 b 110p $ corner 16 GHz
.ends channel_skin

* Dielectric loss of one section
* Each series R-C branch conducts 1/R above its corner 1/(2 pi R C). The corners at 2.0, 8.0 and
* 32 GHz follow G proportional to f (constant loss tangent) up to 20 GHz.
.subckt channel_dielectric a
R1 a y1 510 $ low dielectric branch
C1 y1 0 160f $ corner 1/(2 pi 510 160f) = 2.0 GHz
R2 a y2 380 $ middle dielectric branch
C2 y2 0 52f $ corner 8.0 GHz
R3 a y3 35 $ high dielectric branch, trimmed to 7.25 dB at 8 GHz on the victim
C3 y3 0 140f $ corner 32 GHz
.ends channel_dielectric

* Dielectric loss of an end node, half a section
.subckt channel_dielectric_end a
R1 a y1 1020 $ twice 510 ohm, half a section
C1 y1 0 80f $ half of 160 fF, same 2.0 GHz corner
R2 a y2 760 $ twice 380 ohm
C2 y2 0 26f $ half of 52 fF
R3 a y3 70 $ twice 35 ohm
C3 y3 0 70f $ half of 140 fF
.ends channel_dielectric_end

* Three coupled traces without pads
* The victim v lies between its neighbours a and b. Every line has the same self inductance and
* capacitance (200 pH and 125 fF a section), so each ground capacitor is 125 fF less the line's
* coupling capacitors. Inductive coupling above capacitive (K = 0.2, Cm/C = 0.1), as in microstrip,
* gives 2.25% far-end crosstalk from each neighbour. The coupling sits in the ladder only and stands
* for the whole length.
.subckt channel_trace v_near v_far a_near a_far b_near b_far

* victim
Xvskin1 v_near vm1 channel_skin
Lv1 vm1 v1 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xvskin2 v1 vm2 channel_skin
Lv2 vm2 v2 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xvskin3 v2 vm3 channel_skin
Lv3 vm3 v3 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xvskin4 v3 vm4 channel_skin
Lv4 vm4 v4 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Cv0 v_near 0 50.3f $ 125 fF less 2 x 12.2 fF coupling, halved at the end node
Xvdiel0 v_near channel_dielectric_end
Cv1 v1 0 100.6f $ 125 fF less 2 x 12.2 fF coupling
Xvdiel1 v1 channel_dielectric
Cv2 v2 0 100.6f $ 125 fF less 2 x 12.2 fF coupling
Xvdiel2 v2 channel_dielectric
Cv3 v3 0 100.6f $ 125 fF less 2 x 12.2 fF coupling
Xvdiel3 v3 channel_dielectric
Cv4 v4 0 50.3f $ 125 fF less 2 x 12.2 fF coupling, halved at the end node
Xvdiel4 v4 channel_dielectric_end
Tv v4 0 v_far 0 z0=40 td=150p rel=10 $ lossless delay, about 180 ps in all at 8 GHz with the ladder

* neighbour a
Xaskin1 a_near am1 channel_skin
La1 am1 a1 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xaskin2 a1 am2 channel_skin
La2 am2 a2 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xaskin3 a2 am3 channel_skin
La3 am3 a3 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xaskin4 a3 am4 channel_skin
La4 am4 a4 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Ca0 a_near 0 56.4f $ 125 fF less 1 x 12.2 fF coupling, halved at the end node
Xadiel0 a_near channel_dielectric_end
Ca1 a1 0 112.8f $ 125 fF less 1 x 12.2 fF coupling
Xadiel1 a1 channel_dielectric
Ca2 a2 0 112.8f $ 125 fF less 1 x 12.2 fF coupling
Xadiel2 a2 channel_dielectric
Ca3 a3 0 112.8f $ 125 fF less 1 x 12.2 fF coupling
Xadiel3 a3 channel_dielectric
Ca4 a4 0 56.4f $ 125 fF less 1 x 12.2 fF coupling, halved at the end node
Xadiel4 a4 channel_dielectric_end
Ta a4 0 a_far 0 z0=40 td=150p rel=10 $ lossless delay, about 180 ps in all at 8 GHz with the ladder

* neighbour b
Xbskin1 b_near bm1 channel_skin
Lb1 bm1 b1 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xbskin2 b1 bm2 channel_skin
Lb2 bm2 b2 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xbskin3 b2 bm3 channel_skin
Lb3 bm3 b3 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Xbskin4 b3 bm4 channel_skin
Lb4 bm4 b4 200p $ 40 ohm x 5 ps, lumped up to 60 GHz
Cb0 b_near 0 56.4f $ 125 fF less 1 x 12.2 fF coupling, halved at the end node
Xbdiel0 b_near channel_dielectric_end
Cb1 b1 0 112.8f $ 125 fF less 1 x 12.2 fF coupling
Xbdiel1 b1 channel_dielectric
Cb2 b2 0 112.8f $ 125 fF less 1 x 12.2 fF coupling
Xbdiel2 b2 channel_dielectric
Cb3 b3 0 112.8f $ 125 fF less 1 x 12.2 fF coupling
Xbdiel3 b3 channel_dielectric
Cb4 b4 0 56.4f $ 125 fF less 1 x 12.2 fF coupling, halved at the end node
Xbdiel4 b4 channel_dielectric_end
Tb b4 0 b_far 0 z0=40 td=150p rel=10 $ lossless delay, about 180 ps in all at 8 GHz with the ladder

* coupling
Kva1 Lv1 La1 0.2 $ inductive coupling, section 1
Kvb1 Lv1 Lb1 0.2 $ inductive coupling, section 1
Kva2 Lv2 La2 0.2 $ inductive coupling, section 2
Kvb2 Lv2 Lb2 0.2 $ inductive coupling, section 2
Kva3 Lv3 La3 0.2 $ inductive coupling, section 3
Kvb3 Lv3 Lb3 0.2 $ inductive coupling, section 3
Kva4 Lv4 La4 0.2 $ inductive coupling, section 4
Kvb4 Lv4 Lb4 0.2 $ inductive coupling, section 4
Kab1 La1 Lb1 0.05 $ neighbours two pitches apart; completes the inductance matrix
Kab2 La2 Lb2 0.05 $ neighbours two pitches apart; completes the inductance matrix
Kab3 La3 Lb3 0.05 $ neighbours two pitches apart; completes the inductance matrix
Kab4 La4 Lb4 0.05 $ neighbours two pitches apart; completes the inductance matrix
Cva0 v_near a_near 6.1f $ half at the end node
Cvb0 v_near b_near 6.1f $ half at the end node
Cva1 v1 a1 12.2f $ with K = 0.2 gives 2.25% far-end crosstalk
Cvb1 v1 b1 12.2f $ with K = 0.2 gives 2.25% far-end crosstalk
Cva2 v2 a2 12.2f $ with K = 0.2 gives 2.25% far-end crosstalk
Cvb2 v2 b2 12.2f $ with K = 0.2 gives 2.25% far-end crosstalk
Cva3 v3 a3 12.2f $ with K = 0.2 gives 2.25% far-end crosstalk
Cvb3 v3 b3 12.2f $ with K = 0.2 gives 2.25% far-end crosstalk
Cva4 v4 a4 6.1f $ half at the end node
Cvb4 v4 b4 6.1f $ half at the end node
.ends channel_trace

* Coupled channel with pads
* These are package and board nets, so they take no corner parameter and no on-chip wire load.
.subckt channel v_near v_far a_near a_far b_near b_far s_near s_far
Xtrace v_near v_far a_near a_far b_near b_far channel_trace
Xstrobe s_near s_far line_trace $ strobe on its own uncoupled line
Cpad_v_near v_near 0 180f $ pad and ESD capacitance
Cpad_v_far v_far 0 180f $ pad and ESD capacitance
Cpad_a_near a_near 0 180f $ pad and ESD capacitance
Cpad_a_far a_far 0 180f $ pad and ESD capacitance
Cpad_b_near b_near 0 180f $ pad and ESD capacitance
Cpad_b_far b_far 0 180f $ pad and ESD capacitance
Cpad_s_near s_near 0 180f $ pad and ESD capacitance
Cpad_s_far s_far 0 180f $ pad and ESD capacitance
.ends channel

* One uncoupled trace without pads
.subckt line_trace near far
Xskin1 near m1 channel_skin
L1 m1 n1 200p $ 40 ohm x 5 ps, as in channel_trace
Xskin2 n1 m2 channel_skin
L2 m2 n2 200p $ 40 ohm x 5 ps, as in channel_trace
Xskin3 n2 m3 channel_skin
L3 m3 n3 200p $ 40 ohm x 5 ps, as in channel_trace
Xskin4 n3 m4 channel_skin
L4 m4 n4 200p $ 40 ohm x 5 ps, as in channel_trace
C0 near 0 62.5f $ 5 ps / 40 ohm, halved at the end node
Xdiel0 near channel_dielectric_end
C1 n1 0 125f $ 5 ps / 40 ohm
Xdiel1 n1 channel_dielectric
C2 n2 0 125f $ 5 ps / 40 ohm
Xdiel2 n2 channel_dielectric
C3 n3 0 125f $ 5 ps / 40 ohm
Xdiel3 n3 channel_dielectric
C4 n4 0 62.5f $ 5 ps / 40 ohm, halved at the end node
Xdiel4 n4 channel_dielectric_end
T1 n4 0 far 0 z0=40 td=150p rel=10 $ lossless delay, as in channel_trace
.ends line_trace
