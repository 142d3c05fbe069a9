* seg_latch: lq_seg code-latch path against its window (R2), 4.4 GHz, at the corner
* One segment with seg_tune's driver (pulse, 15 ps edges, 50 ohm, two standard stages) and real
* output loads, ld held high. rst_n presets the latches to the measurement code (c7 = 1), so the
* first code (cold, fold) loads at once and stored c7 falls to 0; from then on the latches are
* transparent only while ld & in & out. At tbus, while the input is low (window shut), the bus
* moves to (cnew, fnew) with 10 ps edges; the next output rise opens the window that loads it.
* Printed (ps):
*   latch_path_ps   = last crossing of mid-supply among the switched nodes - that output rise;
*                     nodes: the latch output of the coarse bit that changes (xdut.cq1), the
*                     decode pair it drives into element 2 (xdut.s2, xdut.p2), and the fine
*                     control lines xdut.fg1..fg5, xdut.fq0 and xdut.fqb0..fqb5 (the fine step 31 -> 32 flips
*                     all six bits)
*   latch_first_ps  = first crossing among the same nodes - that output rise (> 0: nothing
*                     moved before the window opened)
*   window_ps       = input fall - that output rise (the in & out overlap)
*   latch_margin_ps = 46.8 - latch_path_ps (46.8 = T/4 - 10 ps at 4.4 GHz)
*   d_old_ps, d_new_ps = rise-to-rise delay in the second period and in the sixth (new code)
*   en_peak (V), en_open_ps = en's rise at mid-supply - that output rise, en_width_ps: the
*   window as the latches see it; tx0..tx5 (s): the fine latches' storage nodes crossing.
* Each switched node is timed at its last crossing after tbus, and must end at the new code's
* level (landed = 1), else latch_path_ps fails and so does the run; a bit that lands only in a
* later window shows as a latch_path_ps beyond window_ps.
* The node names are those of the step C 1 -> 2, f 31 -> 32; another step needs its own names.
.param fin=4.4e9 cold=1 fold=31 cnew=2 fnew=32
.param per={1/fin}
.param tbus={4*per}
.param tedge=10p
* coarse bus, thermometer; fine bus, binary; old and new values
.param bo0={cold>0 ? vdd : 0} bo1={cold>1 ? vdd : 0} bo2={cold>2 ? vdd : 0} bo3={cold>3 ? vdd : 0}
.param bo4={cold>4 ? vdd : 0} bo5={cold>5 ? vdd : 0} bo6={cold>6 ? vdd : 0}
.param bn0={cnew>0 ? vdd : 0} bn1={cnew>1 ? vdd : 0} bn2={cnew>2 ? vdd : 0} bn3={cnew>3 ? vdd : 0}
.param bn4={cnew>4 ? vdd : 0} bn5={cnew>5 ? vdd : 0} bn6={cnew>6 ? vdd : 0}
.param go0={(floor(fold/1)-2*floor(fold/2))*vdd} go1={(floor(fold/2)-2*floor(fold/4))*vdd}
.param go2={(floor(fold/4)-2*floor(fold/8))*vdd} go3={(floor(fold/8)-2*floor(fold/16))*vdd}
.param go4={(floor(fold/16)-2*floor(fold/32))*vdd} go5={(floor(fold/32)-2*floor(fold/64))*vdd}
.param gn0={(floor(fnew/1)-2*floor(fnew/2))*vdd} gn1={(floor(fnew/2)-2*floor(fnew/4))*vdd}
.param gn2={(floor(fnew/4)-2*floor(fnew/8))*vdd} gn3={(floor(fnew/8)-2*floor(fnew/16))*vdd}
.param gn4={(floor(fnew/16)-2*floor(fnew/32))*vdd} gn5={(floor(fnew/32)-2*floor(fnew/64))*vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck src 0 pulse(0 {vdd} {0.25*per} 15p 15p {0.5*per-15p} {per})
Rsrc src pad {50*rmul}
Cpad pad 0 {cwire}
* replica driver: the input buffer's two standard stages
Nd1p d1 pad vdd vdd pmos_rvt l=20n nfin=2
Nd1n d1 pad vss vss nmos_rvt l=20n nfin=2
Nd2p in d1 vdd vdd pmos_rvt l=20n nfin=4
Nd2n in d1 vss vss nmos_rvt l=20n nfin=4
Cd1 d1 0 {cwire}
Cin in 0 {cwire}
Vrst rst_n 0 pwl(0 0 20p 0 30p {vdd})
Vld ld 0 {vdd}
Vc0 c0 0 pwl(0 {bo0} {tbus} {bo0} {tbus+tedge} {bn0})
Vc1 c1 0 pwl(0 {bo1} {tbus} {bo1} {tbus+tedge} {bn1})
Vc2 c2 0 pwl(0 {bo2} {tbus} {bo2} {tbus+tedge} {bn2})
Vc3 c3 0 pwl(0 {bo3} {tbus} {bo3} {tbus+tedge} {bn3})
Vc4 c4 0 pwl(0 {bo4} {tbus} {bo4} {tbus+tedge} {bn4})
Vc5 c5 0 pwl(0 {bo5} {tbus} {bo5} {tbus+tedge} {bn5})
Vc6 c6 0 pwl(0 {bo6} {tbus} {bo6} {tbus+tedge} {bn6})
Vc7 c7 0 0
Vf0 f0 0 pwl(0 {go0} {tbus} {go0} {tbus+tedge} {gn0})
Vf1 f1 0 pwl(0 {go1} {tbus} {go1} {tbus+tedge} {gn1})
Vf2 f2 0 pwl(0 {go2} {tbus} {go2} {tbus+tedge} {gn2})
Vf3 f3 0 pwl(0 {go3} {tbus} {go3} {tbus+tedge} {gn3})
Vf4 f4 0 pwl(0 {go4} {tbus} {go4} {tbus+tedge} {gn4})
Vf5 f5 0 pwl(0 {go5} {tbus} {go5} {tbus+tedge} {gn5})
Xdut in out t1 t2 t3 t4 t5 t6 t7 t8 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss lq_seg
Cout out 0 {cwire}
* loads of the output: next segment's standard input, one replica input, a window-gate input
Nl1p o1 out vdd vdd pmos_rvt l=20n nfin=2
Nl1n o1 out vss vss nmos_rvt l=20n nfin=2
Nl2p o2 out vdd vdd pmos_rvt l=20n nfin=2
Nl2n o2 out vss vss nmos_rvt l=20n nfin=2
Nl3p o3 out vdd vdd pmos_rvt l=20n nfin=1
Nl3n o3 out vss vss nmos_rvt l=20n nfin=1
Co1 o1 0 {cwire}
Co2 o2 0 {cwire}
Co3 o3 0 {cwire}
.tran 0.5p {7*per} uic
.options method=trap
* the old code: second period
.meas tran tin2 when v(in)={vdd/2} rise=1 td={2*per}
.meas tran tout2 when v(out)={vdd/2} rise=1 td={2*per}
.meas tran d_old_ps param='(tout2-tin2)*1e12'
* the window that loads the new code
.meas tran topen when v(out)={vdd/2} rise=1 td={tbus}
.meas tran tclose when v(in)={vdd/2} fall=1 td={tbus}
.meas tran window_ps param='(tclose-topen)*1e12'
* the window as the latches see it: peak of en in the period after tbus (a runt shows here),
* its opening after the output rise and its width at mid-supply
.meas tran en_peak max v(xdut.en) from={tbus} to={tbus+per}
.meas tran ten_r when v(xdut.en)={vdd/2} rise=1 td={tbus}
.meas tran ten_f when v(xdut.en)={vdd/2} fall=1 td={tbus}
.meas tran en_open_ps param='(ten_r-topen)*1e12'
.meas tran en_width_ps param='(ten_f-ten_r)*1e12'
* latch storage nodes of the bits that change (the load itself)
.meas tran tx0 when v(xdut.fq0)={vdd/2} cross=1 td={tbus}
.meas tran tx1 when v(xdut.fq1)={vdd/2} cross=1 td={tbus}
.meas tran tx2 when v(xdut.fq2)={vdd/2} cross=1 td={tbus}
.meas tran tx3 when v(xdut.fq3)={vdd/2} cross=1 td={tbus}
.meas tran tx4 when v(xdut.fq4)={vdd/2} cross=1 td={tbus}
.meas tran tx5 when v(xdut.fq5)={vdd/2} cross=1 td={tbus}
* switched nodes: latch output, decode pair, fine lines; the last crossing after tbus, so a
* load that lands only in a later window is timed from this window's opening
.meas tran tq when v(xdut.cq1)={vdd/2} cross=LAST td={tbus}
.meas tran ts when v(xdut.s2)={vdd/2} cross=LAST td={tbus}
.meas tran tp when v(xdut.p2)={vdd/2} cross=LAST td={tbus}
.meas tran tg0 when v(xdut.fq0)={vdd/2} cross=LAST td={tbus}
.meas tran tg1 when v(xdut.fg1)={vdd/2} cross=LAST td={tbus}
.meas tran tg2 when v(xdut.fg2)={vdd/2} cross=LAST td={tbus}
.meas tran tg3 when v(xdut.fg3)={vdd/2} cross=LAST td={tbus}
.meas tran tg4 when v(xdut.fg4)={vdd/2} cross=LAST td={tbus}
.meas tran tg5 when v(xdut.fg5)={vdd/2} cross=LAST td={tbus}
.meas tran tn0 when v(xdut.fqb0)={vdd/2} cross=LAST td={tbus}
.meas tran tn1 when v(xdut.fqb1)={vdd/2} cross=LAST td={tbus}
.meas tran tn2 when v(xdut.fqb2)={vdd/2} cross=LAST td={tbus}
.meas tran tn3 when v(xdut.fqb3)={vdd/2} cross=LAST td={tbus}
.meas tran tn4 when v(xdut.fqb4)={vdd/2} cross=LAST td={tbus}
.meas tran tn5 when v(xdut.fqb5)={vdd/2} cross=LAST td={tbus}
* each node's level at the end of the run: the new code's (cq1 s2 p2 1 0 1, fg0..fg4 0, fg5 1,
* fn0..fn4 1, fn5 0); landed = 1 only if all are, else latch_path_ps divides by zero and fails
.meas tran ecq1 find v(xdut.cq1) at={7*per-1p}
.meas tran es2 find v(xdut.s2) at={7*per-1p}
.meas tran ep2 find v(xdut.p2) at={7*per-1p}
.meas tran efg0 find v(xdut.fq0) at={7*per-1p}
.meas tran efg1 find v(xdut.fg1) at={7*per-1p}
.meas tran efg2 find v(xdut.fg2) at={7*per-1p}
.meas tran efg3 find v(xdut.fg3) at={7*per-1p}
.meas tran efg4 find v(xdut.fg4) at={7*per-1p}
.meas tran efg5 find v(xdut.fg5) at={7*per-1p}
.meas tran efn0 find v(xdut.fqb0) at={7*per-1p}
.meas tran efn1 find v(xdut.fqb1) at={7*per-1p}
.meas tran efn2 find v(xdut.fqb2) at={7*per-1p}
.meas tran efn3 find v(xdut.fqb3) at={7*per-1p}
.meas tran efn4 find v(xdut.fqb4) at={7*per-1p}
.meas tran efn5 find v(xdut.fqb5) at={7*per-1p}
.meas tran landed param='((ecq1>vdd/2) && (es2<vdd/2) && (ep2>vdd/2) && (efg0<vdd/2) && (efg1<vdd/2) && (efg2<vdd/2) && (efg3<vdd/2) && (efg4<vdd/2) &&
+ (efg5>vdd/2) && (efn0>vdd/2) && (efn1>vdd/2) && (efn2>vdd/2) && (efn3>vdd/2) && (efn4>vdd/2) && (efn5<vdd/2)) ? 1 : 0'
.meas tran tlast param='max(max(max(tq,ts),max(tp,max(tg0,tg1))),max(max(max(tg2,tg3),max(tg4,tg5)),max(max(tn0,tn1),max(max(tn2,tn3),max(tn4,tn5)))))'
.meas tran tfirst param='min(min(min(tq,ts),min(tp,min(tg0,tg1))),min(min(min(tg2,tg3),min(tg4,tg5)),min(min(tn0,tn1),min(min(tn2,tn3),min(tn4,tn5)))))'
.meas tran latch_path_ps param='(tlast-topen)*1e12/landed'
.meas tran latch_first_ps param='(tfirst-topen)*1e12'
.meas tran latch_margin_ps param='46.8-latch_path_ps'
* the new code: sixth period
.meas tran tin6 when v(in)={vdd/2} rise=1 td={6*per}
.meas tran tout6 when v(out)={vdd/2} rise=1 td={6*per}
.meas tran d_new_ps param='(tout6-tin6)*1e12'
.end
