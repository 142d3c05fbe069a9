* core_segs: the five segments' delays in place in lq_core at one held code (R1), at the corner
* lq_core as transistors, ck_pad from a 4 GHz pulse (15 ps edges) through 50 ohm, out0 and out90
* into 10 fF each. The bus is held by sources at C = 1, f = 38 (near the tt, 4 GHz lock point),
* tdc_en = 0, oe = 1; rst_n is released at 100 ps, so the latches preset to the measurement code
* and then load the held code in the first ld phase (before the first ck_div rise, under 1.5 ns).
* From 1.5 ns on, on three successive ck_m rises, each segment's delay is timed in place from
* its input's rise to the first rise of its output after it (all at vdd/2):
*   d_m1 = ck_m -> m1, d_m2 = m1 -> m2, d_m3 = m2 -> m3, d_m4 = m3 -> m4, d_s1 = ck_s -> s1,
* and the replica outputs' rise times from the same ck_pad edge: ck_pd, ck_s, ck_o - ck_m.
* Printed (ps, means over the three edges): d_m1_ps d_m2_ps d_m3_ps d_m4_ps d_s1_ps,
* seg_spread_ps = max - min of the five, skew_pd_ps skew_s_ps skew_o_ps (each - ck_m) and
* replica_skew_ps = max - min of the four replica rise times; also edge_spread_ps, the largest
* change of any one segment's delay between the three edges (the code has settled if it is
* small). Cost: 1962 device instances, 3 ns at a 1 ps maximum step; 301 s at tt on this machine.
.param fin=4e9 ccode=1 fcode=38
.param per={1/fin}
.param b0={ccode>0 ? vdd : 0} b1={ccode>1 ? vdd : 0} b2={ccode>2 ? vdd : 0} b3={ccode>3 ? vdd : 0}
.param b4={ccode>4 ? vdd : 0} b5={ccode>5 ? vdd : 0} b6={ccode>6 ? vdd : 0}
.param g0={(floor(fcode/1)-2*floor(fcode/2))*vdd} g1={(floor(fcode/2)-2*floor(fcode/4))*vdd}
.param g2={(floor(fcode/4)-2*floor(fcode/8))*vdd} g3={(floor(fcode/8)-2*floor(fcode/16))*vdd}
.param g4={(floor(fcode/16)-2*floor(fcode/32))*vdd} g5={(floor(fcode/32)-2*floor(fcode/64))*vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck src 0 pulse(0 {vdd} {0.25*per} 15p 15p {0.5*per-15p} {per})
Rsrc src ck_pad {50*rmul}
Cpad ck_pad 0 {cwire}
Vrst rst_n 0 pwl(0 0 90p 0 100p {vdd})
Vc0 c0 0 {b0}
Vc1 c1 0 {b1}
Vc2 c2 0 {b2}
Vc3 c3 0 {b3}
Vc4 c4 0 {b4}
Vc5 c5 0 {b5}
Vc6 c6 0 {b6}
Vc7 c7 0 0
Vf0 f0 0 {g0}
Vf1 f1 0 {g1}
Vf2 f2 0 {g2}
Vf3 f3 0 {g3}
Vf4 f4 0 {g4}
Vf5 f5 0 {g5}
Vtdc tdc_en 0 0
Voe oe 0 {vdd}
* the slave's own bus (cs, fs) on the masters' nets: one held code for all five segments
Xcore ck_pad rst_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5
+ c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 tdc_en oe out0 out90 ck_div ld bb_q ref_lost
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26
+ q27 q28 q29 q30 q31 q32 vdd vss lq_core
Cl0 out0 0 10f
Cl90 out90 0 10f
.tran 1p 3n 0 1p uic
.options method=trap klu
.control
run
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
let ts = 1.5e-9
let dm1 = vector(3)
let dm2 = vector(3)
let dm3 = vector(3)
let dm4 = vector(3)
let ds1 = vector(3)
let kpd = vector(3)
let ks = vector(3)
let ko = vector(3)
let i = 0
repeat 3
  meas tran tckm when v(xcore.ck_m)=$&vh rise=1 td=$&ts
  let tb = tckm - 50e-12
  meas tran tckpd when v(xcore.ck_pd)=$&vh rise=1 td=$&tb
  meas tran tcks when v(xcore.ck_s)=$&vh rise=1 td=$&tb
  meas tran tcko when v(xcore.ck_o)=$&vh rise=1 td=$&tb
  meas tran tm1 when v(xcore.m1)=$&vh rise=1 td=$&tckm
  meas tran tm2 when v(xcore.m2)=$&vh rise=1 td=$&tm1
  meas tran tm3 when v(xcore.m3)=$&vh rise=1 td=$&tm2
  meas tran tm4 when v(xcore.m4)=$&vh rise=1 td=$&tm3
  meas tran ts1 when v(xcore.s1)=$&vh rise=1 td=$&tcks
  let dm1[i] = (tm1 - tckm)*1e12
  let dm2[i] = (tm2 - tm1)*1e12
  let dm3[i] = (tm3 - tm2)*1e12
  let dm4[i] = (tm4 - tm3)*1e12
  let ds1[i] = (ts1 - tcks)*1e12
  let kpd[i] = (tckpd - tckm)*1e12
  let ks[i] = (tcks - tckm)*1e12
  let ko[i] = (tcko - tckm)*1e12
  let ts = tckm + 100e-12
  let i = i + 1
end
let d_m1_ps = mean(dm1)
let d_m2_ps = mean(dm2)
let d_m3_ps = mean(dm3)
let d_m4_ps = mean(dm4)
let d_s1_ps = mean(ds1)
* vectors are filled by index: compose would read "2 -1" as one expression
let dall = vector(5)
let dall[0] = d_m1_ps
let dall[1] = d_m2_ps
let dall[2] = d_m3_ps
let dall[3] = d_m4_ps
let dall[4] = d_s1_ps
let seg_spread_ps = vecmax(dall) - vecmin(dall)
let skew_pd_ps = mean(kpd)
let skew_s_ps = mean(ks)
let skew_o_ps = mean(ko)
let kall = vector(4)
let kall[0] = 0
let kall[1] = skew_pd_ps
let kall[2] = skew_s_ps
let kall[3] = skew_o_ps
let replica_skew_ps = vecmax(kall) - vecmin(kall)
let e1 = vecmax(dm1) - vecmin(dm1)
let e2 = vecmax(dm2) - vecmin(dm2)
let e3 = vecmax(dm3) - vecmin(dm3)
let e4 = vecmax(dm4) - vecmin(dm4)
let e5 = vecmax(ds1) - vecmin(ds1)
let eall = vector(5)
let eall[0] = e1
let eall[1] = e2
let eall[2] = e3
let eall[3] = e4
let eall[4] = e5
let edge_spread_ps = vecmax(eall)
echo "d_m1_ps = $&d_m1_ps"
echo "d_m2_ps = $&d_m2_ps"
echo "d_m3_ps = $&d_m3_ps"
echo "d_m4_ps = $&d_m4_ps"
echo "d_s1_ps = $&d_s1_ps"
echo "seg_spread_ps = $&seg_spread_ps"
echo "skew_pd_ps = $&skew_pd_ps"
echo "skew_s_ps = $&skew_s_ps"
echo "skew_o_ps = $&skew_o_ps"
echo "replica_skew_ps = $&replica_skew_ps"
echo "edge_spread_ps = $&edge_spread_ps"
.endc
.end
