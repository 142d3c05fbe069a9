* seg_latch: lq_seg code step through its own latch, 4.4 GHz, at the corner
* One segment with seg_tune's driver (pulse, 15 ps edges, 50 ohm, two standard stages) and its
* real output loads, ld held high. rst_n presets the latches to the measurement code, so the
* first code (cold, fold) loads at once and stored c7 falls to 0; from then on the latches open
* only while in & out. At tbus, while the input is low, the bus moves to (cnew, fnew) with 10 ps
* edges and the next output rise opens the window that loads it. The default step is the plain
* hand-over C1 f63 -> C2 f20; the other cases are set with --param (C1 f31 -> C2 f32 and both
* decreases). The step must switch element 2 (C1 <-> C2), whose nodes are timed.
* Printed (ps, times after that output rise unless said):
*   high1..high5, low1..low4 = out's high and low times, the first pulse rising before tbus;
*                     min_high_ps, min_low_ps = the least of them
*   step_ps         = d_new_ps - d_old_ps, the rise-to-rise delays in the second and last periods
*   pulse_excess_ps = the least high or low time - (T/2 + step_ps if negative): a decrease
*                     shortens one pulse by the step itself; a chopped edge shows as a deficit
*   window_ps       = input fall - output rise
*   en_open_ps      = en's rise at mid-supply
*   t_pass2, t_turn2 = last crossing of element 2's pass and turn inputs (ps2, tr2)
*   t_fine_a, t_fine_r1 = last crossing among the fine lines of the units on a (fqb0..5) and
*                     of those on r1 (fg1..5)
*   latch_path_ps   = last crossing among every switched node (cq1 s2 p2 ps2 tr2, fine lines)
*   latch_edge_ps   = the same over the nodes the input's next fall sees (cq1 s2 p2 ps2, the
*                     a lines): on an increase the turn input falls late by design, and the r1
*                     lines have until the fall reaches r1 (their slacks are printed below)
*   latch_margin_ps = 46.8 - latch_edge_ps (46.8 = T/4 - 10 ps at 4.4 GHz)
*   slack_el2_ps    = t1 (fw1)'s next crossing (the input's fall reaching element 2) - last crossing
*                     of cq1, s2, p2, ps2 (what that edge sees at element 2)
*   slack_turn2_ps  = fw1's rise after that (the next rise reaching element 2) - t_turn2
*   slack_a_ps, slack_r1_ps = a's and r1's next crossing - t_fine_a, t_fine_r1
*   landed          = 1 when every latch holds the new code at the end of the run
* A node that does not switch reads 0. A node is timed at the last sample on the side it does
* not end on, so a node that lands only in a later window shows late, and a latch that never
* loads makes landed 0 and latch_margin_ps divide by zero (the run fails).
.param fin=4.4e9 cold=1 fold=63 cnew=2 fnew=20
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
* bench constants for the control block (no circuit reads them)
Vtbus kbus 0 {tbus}
Vper kper 0 {per}
.tran 0.5p {9*per} uic
.options method=trap klu
.control
run
let vh = v(vdd)[length(v(vdd))-1]/2
let tb = v(kbus)[0]
let pr = v(kper)[0]
let tend = time[length(time)-1]
let late = time gt tb

* the window that loads the new code
meas tran topen when v(out)=$&vh rise=1 td=$&tb
meas tran tclose when v(in)=$&vh fall=1 td=$&tb
meas tran ten when v(xdut.en)=$&vh rise=1 td=$&tb
meas tran tfw1 when v(t1)=$&vh cross=1 td=$&topen
meas tran tfw1r when v(t1)=$&vh rise=1 td=$&tfw1
meas tran ta when v(xdut.a)=$&vh cross=1 td=$&topen
meas tran tr1 when v(xdut.r1)=$&vh cross=1 td=$&topen
let window_ps = (tclose - topen)*1e12
let en_open_ps = (ten - topen)*1e12

* each switched node: last sample on the side it does not end on, after tbus
let x = v(xdut.cq1)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_cq1 = vecmax(time*w*late)
let x = v(xdut.s2)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_s2 = vecmax(time*w*late)
let x = v(xdut.p2)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_p2 = vecmax(time*w*late)
let x = v(xdut.ps2)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_ps2 = vecmax(time*w*late)
let x = v(xdut.tr2)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_tr2 = vecmax(time*w*late)
let x = v(xdut.fqb1)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_a1 = vecmax(time*w*late)
let x = v(xdut.fqb0)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_a0 = vecmax(time*w*late)
let x = v(xdut.fqb2)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_a2 = vecmax(time*w*late)
let x = v(xdut.fqb3)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_a3 = vecmax(time*w*late)
let x = v(xdut.fqb4)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_a4 = vecmax(time*w*late)
let x = v(xdut.fqb5)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_a5 = vecmax(time*w*late)

let x = v(xdut.fg1)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_r1 = vecmax(time*w*late)
let x = v(xdut.fg2)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_r2 = vecmax(time*w*late)
let x = v(xdut.fg3)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_r3 = vecmax(time*w*late)
let x = v(xdut.fg4)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_r4 = vecmax(time*w*late)
let x = v(xdut.fg5)
let w = (x gt vh) ne (x[length(x)-1] gt vh)
let k_r5 = vecmax(time*w*late)
* latest crossing of each group, relative to the window's opening (0: nothing switched)
let k_el2 = k_cq1
let k_el2 = k_el2 + (k_s2 gt k_el2)*(k_s2 - k_el2)
let k_el2 = k_el2 + (k_p2 gt k_el2)*(k_p2 - k_el2)
let k_el2 = k_el2 + (k_ps2 gt k_el2)*(k_ps2 - k_el2)
let k_fa = k_a0
let k_fa = k_fa + (k_a1 gt k_fa)*(k_a1 - k_fa)
let k_fa = k_fa + (k_a2 gt k_fa)*(k_a2 - k_fa)
let k_fa = k_fa + (k_a3 gt k_fa)*(k_a3 - k_fa)
let k_fa = k_fa + (k_a4 gt k_fa)*(k_a4 - k_fa)
let k_fa = k_fa + (k_a5 gt k_fa)*(k_a5 - k_fa)
let k_fr = k_r1
let k_fr = k_fr + (k_r2 gt k_fr)*(k_r2 - k_fr)
let k_fr = k_fr + (k_r3 gt k_fr)*(k_r3 - k_fr)
let k_fr = k_fr + (k_r4 gt k_fr)*(k_r4 - k_fr)
let k_fr = k_fr + (k_r5 gt k_fr)*(k_r5 - k_fr)
let k_all = k_el2
let k_all = k_all + (k_tr2 gt k_all)*(k_tr2 - k_all)
let k_all = k_all + (k_fa gt k_all)*(k_fa - k_all)
let k_all = k_all + (k_fr gt k_all)*(k_fr - k_all)
let t_pass2 = (k_ps2 gt 0)*(k_ps2 - topen)*1e12
let t_turn2 = (k_tr2 gt 0)*(k_tr2 - topen)*1e12
let t_fine_a = (k_fa gt 0)*(k_fa - topen)*1e12
let t_fine_r1 = (k_fr gt 0)*(k_fr - topen)*1e12
let slack_el2_ps = (tfw1 - k_el2)*1e12
let slack_turn2_ps = (tfw1r - k_tr2)*1e12
let slack_a_ps = (ta - k_fa)*1e12
let slack_r1_ps = (tr1 - k_fr)*1e12

* every latch holds the bus at the end
let ok = 1
let ok = ok * ((v(xdut.cq0)[length(time)-1] gt vh) eq (v(c0)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.cq1)[length(time)-1] gt vh) eq (v(c1)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.cq2)[length(time)-1] gt vh) eq (v(c2)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.cq3)[length(time)-1] gt vh) eq (v(c3)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.cq4)[length(time)-1] gt vh) eq (v(c4)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.cq5)[length(time)-1] gt vh) eq (v(c5)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.cq6)[length(time)-1] gt vh) eq (v(c6)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.fq0)[length(time)-1] gt vh) eq (v(f0)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.fq1)[length(time)-1] gt vh) eq (v(f1)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.fq2)[length(time)-1] gt vh) eq (v(f2)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.fq3)[length(time)-1] gt vh) eq (v(f3)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.fq4)[length(time)-1] gt vh) eq (v(f4)[length(time)-1] gt vh))
let ok = ok * ((v(xdut.fq5)[length(time)-1] gt vh) eq (v(f5)[length(time)-1] gt vh))
let landed = ok
let latch_path_ps = (k_all - topen)*1e12
let k_edge = k_el2 + (k_fa gt k_el2)*(k_fa - k_el2)
let latch_edge_ps = (k_edge - topen)*1e12
let latch_margin_ps = (46.8 - latch_edge_ps)/landed

* out's pulses from the one rising before tbus
let t0 = tb - pr
meas tran u1 when v(out)=$&vh rise=1 td=$&t0
meas tran d1 when v(out)=$&vh fall=1 td=$&u1
meas tran u2 when v(out)=$&vh rise=1 td=$&d1
meas tran d2 when v(out)=$&vh fall=1 td=$&u2
meas tran u3 when v(out)=$&vh rise=1 td=$&d2
meas tran d3 when v(out)=$&vh fall=1 td=$&u3
meas tran u4 when v(out)=$&vh rise=1 td=$&d3
meas tran d4 when v(out)=$&vh fall=1 td=$&u4
meas tran u5 when v(out)=$&vh rise=1 td=$&d4
meas tran d5 when v(out)=$&vh fall=1 td=$&u5
let high1 = (d1 - u1)*1e12
let high2 = (d2 - u2)*1e12
let high3 = (d3 - u3)*1e12
let high4 = (d4 - u4)*1e12
let high5 = (d5 - u5)*1e12
let low1 = (u2 - d1)*1e12
let low2 = (u3 - d2)*1e12
let low3 = (u4 - d3)*1e12
let low4 = (u5 - d4)*1e12
let hs = vector(5)
let hs[0] = high1
let hs[1] = high2
let hs[2] = high3
let hs[3] = high4
let hs[4] = high5
let ls = vector(4)
let ls[0] = low1
let ls[1] = low2
let ls[2] = low3
let ls[3] = low4
let min_high_ps = vecmin(hs)
let min_low_ps = vecmin(ls)

* rise-to-rise delay before and after the step
meas tran tin2 when v(in)=$&vh rise=1 td=$&t0
meas tran tout2 when v(out)=$&vh rise=1 td=$&tin2
let t6 = tend - 1.5*pr
meas tran tin6 when v(in)=$&vh rise=1 td=$&t6
meas tran tout6 when v(out)=$&vh rise=1 td=$&tin6
let d_old_ps = (tout2 - tin2)*1e12
let d_new_ps = (tout6 - tin6)*1e12
let step_ps = d_new_ps - d_old_ps
let least = min_high_ps + (min_low_ps lt min_high_ps)*(min_low_ps - min_high_ps)
let pulse_excess_ps = least - (pr*1e12/2 + (step_ps lt 0)*step_ps)

echo "d_old_ps = $&d_old_ps"
echo "d_new_ps = $&d_new_ps"
echo "window_ps = $&window_ps"
echo "en_open_ps = $&en_open_ps"
echo "t_pass2 = $&t_pass2"
echo "t_turn2 = $&t_turn2"
echo "t_fine_a = $&t_fine_a"
echo "t_fine_r1 = $&t_fine_r1"
echo "latch_path_ps = $&latch_path_ps"
echo "latch_margin_ps = $&latch_margin_ps"
echo "latch_edge_ps = $&latch_edge_ps"
echo "slack_el2_ps = $&slack_el2_ps"
echo "slack_turn2_ps = $&slack_turn2_ps"
echo "slack_a_ps = $&slack_a_ps"
echo "slack_r1_ps = $&slack_r1_ps"
echo "landed = $&landed"
echo "high1 = $&high1"
echo "low1 = $&low1"
echo "high2 = $&high2"
echo "low2 = $&low2"
echo "high3 = $&high3"
echo "low3 = $&low3"
echo "high4 = $&high4"
echo "low4 = $&low4"
echo "high5 = $&high5"
echo "min_high_ps = $&min_high_ps"
echo "min_low_ps = $&min_low_ps"
echo "step_ps = $&step_ps"
echo "pulse_excess_ps = $&pulse_excess_ps"
.endc
.end
