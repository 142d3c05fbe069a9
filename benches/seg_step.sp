* seg_step: lq_seg output pulses through one code change, the bus moved while the input is high
* One segment with seg_latch's driver, bus sources and output loads, ld held high. rst_n presets
* the latches to the measurement code, so the first code (cold, fold) loads at once; from then
* on the latches open only while in & out. At tbus the bus moves to (cnew, fnew) with 10 ps
* edges. A tbus inside the input's high phase, before the output's rise, is the case of a ld rise
* that comes while the segment's rising edge is inside it: the code must wait for the output's
* rise. benches/seg_step.py reads out's pulses from seg_step.txt.
* Printed: landed = 1 when every latch holds the new code at the end of the run.
.param fin=4.4e9 cold=2 fold=0 cnew=1 fnew=43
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
.tran 0.5p {9*per} uic
.options method=trap klu
.control
run
let vh = v(vdd)[length(v(vdd))-1]/2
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
echo "landed = $&landed"
set wr_singlescale
set wr_vecnames
wrdata seg_step.txt v(in) v(out) v(vdd)
.endc
.end
