* seg_tune: one lq_seg, delay against coarse and fine code, at the corner
* The input comes from a pulse source with 15 ps edges through 50 ohm and a standard input
* inverter pair (the input buffer's replica stage); the output drives its real loads: the next
* segment's input stage and latch-window gate, and one standard replica input.
.param ccode=3 fcode=32 fin=4e9
.param per={1/fin}
* coarse bus: thermometer, bit j set when C > j
.param b0={ccode>0 ? vdd : 0} b1={ccode>1 ? vdd : 0} b2={ccode>2 ? vdd : 0} b3={ccode>3 ? vdd : 0}
.param b4={ccode>4 ? vdd : 0} b5={ccode>5 ? vdd : 0} b6={ccode>6 ? vdd : 0} b7=0
.param g0={(floor(fcode/1)-2*floor(fcode/2))*vdd} g1={(floor(fcode/2)-2*floor(fcode/4))*vdd}
.param g2={(floor(fcode/4)-2*floor(fcode/8))*vdd} g3={(floor(fcode/8)-2*floor(fcode/16))*vdd}
.param g4={(floor(fcode/16)-2*floor(fcode/32))*vdd} g5={(floor(fcode/32)-2*floor(fcode/64))*vdd}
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
Vc0 c0 0 {b0}
Vc1 c1 0 {b1}
Vc2 c2 0 {b2}
Vc3 c3 0 {b3}
Vc4 c4 0 {b4}
Vc5 c5 0 {b5}
Vc6 c6 0 {b6}
Vc7 c7 0 {b7}
Vf0 f0 0 {g0}
Vf1 f1 0 {g1}
Vf2 f2 0 {g2}
Vf3 f3 0 {g3}
Vf4 f4 0 {g4}
Vf5 f5 0 {g5}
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
.tran 0.5p {3*per} uic
.options method=trap klu
* the code loads in the first window; edges are timed in the second period (the third and the
* fifth give the same delays within 0.002 ps: ss at 3 GHz, ff at 4 GHz, slow and fast codes)
.meas tran tin_r when v(in)={vdd/2} rise=1 td={1.2*per}
.meas tran tout_r when v(out)={vdd/2} rise=1 td={1.2*per}
.meas tran tin_f when v(in)={vdd/2} fall=1 td={1.7*per}
.meas tran tout_f when v(out)={vdd/2} fall=1 td={1.7*per}
.meas tran d_rise param='(tout_r-tin_r)*1e12'
.meas tran d_fall param='(tout_f-tin_f)*1e12'
.end
