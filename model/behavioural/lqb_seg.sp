* lqb_seg: behavioural delay-line segment (bench part, ports of cells/lq_seg.sp)
*
* The deck defines the segment's delay at its corner, in ns, as two functions of the held code
* h = C + f/64:  .func lqb_drise(x) = {pwl(x, ...)}  and  .func lqb_dfall(x) = {pwl(x, ...)}.
* Each edge of in starts a ramp (1 V a ns, node rr while in is high, rf while it is low); the
* output and the eight taps are comparators on the ramps, so every edge time is an exact function
* of node voltages and carries no time-step jitter. Taps compare at k/9 of the delay (stages
* 2k of 18 at the measurement code).
* The code is taken while arm & in & out (arm alone while the stored c7 is set, the measurement
* code), and the rise delay uses the code held at the input's rise, so a code that lands after
* the output's rise cannot move that edge. As in lqs_arm, arm charges while ld is high and in is
* low, holds while ld is high and clears when ld falls, so ld's rise inside an in & out window
* opens nothing until the input has been low. rst_n low presets the whole measurement code: the
* cell presets only its coarse latches, and its fine latches take fine 0 from the bus through
* the c7 window during reset, which this preset stands for.
.subckt lqb_seg in out t1 t2 t3 t4 t5 t6 t7 t8 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss
* input level as a fraction, linear over the middle 30 % of the swing
Bs s 0 V = min(max((v(in) - 0.35*v(vdd)) / (0.3*v(vdd)), 0), 1)
* edge ramps: charge at 1 V/ns, reset with a 5 ps time constant
Brr 0 rr I = 1m*v(s) - (1 - v(s))*v(rr)*0.2
Brf 0 rf I = 1m*(1 - v(s)) - v(s)*v(rf)*0.2
Crr rr 0 1p
Crf rf 0 1p
* the bus as h = C + f/64 (C: coarse bits set among c0..c6)
Bp p 0 V = (v(c0) > v(vdd)/2 ? 1 : 0) + (v(c1) > v(vdd)/2 ? 1 : 0) + (v(c2) > v(vdd)/2 ? 1 : 0)
+ + (v(c3) > v(vdd)/2 ? 1 : 0) + (v(c4) > v(vdd)/2 ? 1 : 0) + (v(c5) > v(vdd)/2 ? 1 : 0)
+ + (v(c6) > v(vdd)/2 ? 1 : 0) + ((v(f0) > v(vdd)/2 ? 1 : 0) + (v(f1) > v(vdd)/2 ? 2 : 0)
+ + (v(f2) > v(vdd)/2 ? 4 : 0) + (v(f3) > v(vdd)/2 ? 8 : 0) + (v(f4) > v(vdd)/2 ? 16 : 0)
+ + (v(f5) > v(vdd)/2 ? 32 : 0)) / 64
Bp7 p7 0 V = v(c7) > v(vdd)/2 ? 1 : 0
* window armed by ld once the input has been low (2 ps time constant both ways)
Barm 0 arm I = 0.5*(min(max((v(ld) - 0.4*v(vdd)) / (0.2*v(vdd)), 0), 1)*(1 - v(s))*(1 - v(arm))
+ - (1 - min(max((v(ld) - 0.4*v(vdd)) / (0.2*v(vdd)), 0), 1))*v(arm))
Carm arm 0 1p
* latch window, 0 to 1
Bw w 0 V = min(max((v(arm) - 0.4) / 0.2, 0), 1) * (v(h7) > 0.5 ? 1 :
+ min(max((v(in) - 0.4*v(vdd)) / (0.2*v(vdd)), 0), 1) * min(max((v(out) - 0.4*v(vdd)) / (0.2*v(vdd)), 0), 1))
Br rs 0 V = min(max((v(rst_n) - 0.4*v(vdd)) / (0.2*v(vdd)), 0), 1)
* held code (2 ps time constant while the window is open), preset to the measurement code. The
* stored c7 follows only once h has reached the bus: it closes the measurement code's wide
* window, and a window closed early left h between two codes
Bh 0 h I = 0.5*(v(w)*v(rs)*(v(p) - v(h)) + (1 - v(rs))*(7 - v(h)))
Bh7 0 h7 I = 0.05*(v(w)*v(rs)*(v(p7) - v(h7))*max(0, 1 - 20*abs(v(p) - v(h))) + (1 - v(rs))*(1 - v(h7)))
Ch h 0 1p
Ch7 h7 0 1p
* code of the rising edge: follows h while in is low; of the falling edge: while in is high
Bhr 0 hr I = 0.2*(1 - v(s))*(v(h) - v(hr))
Bhf 0 hf I = 0.2*v(s)*(v(h) - v(hf))
Chr hr 0 1p
Chf hf 0 1p
Bdr dr 0 V = lqb_drise(v(hr))
Bdf df 0 V = lqb_dfall(v(hf))
* outputs: rise at rr = delay, fall at rf = delay; 0 to 100 % in lqb_edge ns
Bout out 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr))/lqb_edge + 0.5, 0), 1)
+ + (1 - v(s))*min(max((v(df) - v(rf))/lqb_edge + 0.5, 0), 1))
Bt1 t1 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr)*1/9)/lqb_edge + 0.5, 0), 1) + (1 - v(s))*min(max((v(df)*1/9 - v(rf))/lqb_edge + 0.5, 0), 1))
Bt2 t2 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr)*2/9)/lqb_edge + 0.5, 0), 1) + (1 - v(s))*min(max((v(df)*2/9 - v(rf))/lqb_edge + 0.5, 0), 1))
Bt3 t3 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr)*3/9)/lqb_edge + 0.5, 0), 1) + (1 - v(s))*min(max((v(df)*3/9 - v(rf))/lqb_edge + 0.5, 0), 1))
Bt4 t4 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr)*4/9)/lqb_edge + 0.5, 0), 1) + (1 - v(s))*min(max((v(df)*4/9 - v(rf))/lqb_edge + 0.5, 0), 1))
Bt5 t5 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr)*5/9)/lqb_edge + 0.5, 0), 1) + (1 - v(s))*min(max((v(df)*5/9 - v(rf))/lqb_edge + 0.5, 0), 1))
Bt6 t6 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr)*6/9)/lqb_edge + 0.5, 0), 1) + (1 - v(s))*min(max((v(df)*6/9 - v(rf))/lqb_edge + 0.5, 0), 1))
Bt7 t7 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr)*7/9)/lqb_edge + 0.5, 0), 1) + (1 - v(s))*min(max((v(df)*7/9 - v(rf))/lqb_edge + 0.5, 0), 1))
Bt8 t8 0 V = v(vdd)*(v(s)*min(max((v(rr) - v(dr)*8/9)/lqb_edge + 0.5, 0), 1) + (1 - v(s))*min(max((v(df)*8/9 - v(rf))/lqb_edge + 0.5, 0), 1))
.ends lqb_seg
