* seg_random: lq_seg started from a random latch word passes edges (R3), at the corner
* Run by benches/seg_random.py, which appends one seed's initial conditions before .end: every
* latch storage node (xdut.cq0..cq7 and xdut.fq0..fq5, the latches' x nodes) at 0 or vdd, its
* complement (xdut.cqb*, xdut.fqb*) opposite, and the window shut (xdut.en 0, xdut.enb vdd).
* By default rst_n is held high, so no preset acts; ld is held low, so the latches keep their
* random word; the bus sits at C = 0, f = 0 (a leak through a latch would show as a changed
* word). In reset (rst_level=0 ld_level=1 bus_c=1 appended) rst_n is low and ld high, as the
* divider holds it in reset, and the bus sits at the measurement code (c0..c7 high, f0..f5 low),
* which every stored bit must reach.
* Driver and loads as in seg_tune.sp: pulse with 15 ps edges through 50 ohm and two standard
* stages; the output drives a segment input, a replica input and a window-gate input.
* The run starts with `uic` from that state (every other node at 0, as at power-up) and writes
* in, out and the fourteen storage nodes to seg_random.dat; the script counts output rises in
* input periods 1 to 3 (period k starts at the source's k-th rise).
.param fin=4.4e9
.param per={1/fin}
.param rst_level=1 ld_level=0 bus_c=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck src 0 pulse(0 {vdd} {0.25*per} 15p 15p {0.5*per-15p} {per})
Rsrc src pad {50*rmul}
Cpad pad 0 {cwire}
Nd1p d1 pad vdd vdd pmos_rvt l=20n nfin=2
Nd1n d1 pad vss vss nmos_rvt l=20n nfin=2
Nd2p in d1 vdd vdd pmos_rvt l=20n nfin=4
Nd2n in d1 vss vss nmos_rvt l=20n nfin=4
Cd1 d1 0 {cwire}
Cin in 0 {cwire}
Vrst rst_n 0 {rst_level*vdd}
Vld ld 0 {ld_level*vdd}
Vc0 c0 0 {bus_c*vdd}
Vc1 c1 0 {bus_c*vdd}
Vc2 c2 0 {bus_c*vdd}
Vc3 c3 0 {bus_c*vdd}
Vc4 c4 0 {bus_c*vdd}
Vc5 c5 0 {bus_c*vdd}
Vc6 c6 0 {bus_c*vdd}
Vc7 c7 0 {bus_c*vdd}
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Vf5 f5 0 0
Xdut in out t1 t2 t3 t4 t5 t6 t7 t8 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss lq_seg
Cout out 0 {cwire}
Nl1p o1 out vdd vdd pmos_rvt l=20n nfin=2
Nl1n o1 out vss vss nmos_rvt l=20n nfin=2
Nl2p o2 out vdd vdd pmos_rvt l=20n nfin=2
Nl2n o2 out vss vss nmos_rvt l=20n nfin=2
Nl3p o3 out vdd vdd pmos_rvt l=20n nfin=1
Nl3n o3 out vss vss nmos_rvt l=20n nfin=1
Co1 o1 0 {cwire}
Co2 o2 0 {cwire}
Co3 o3 0 {cwire}
.tran 0.5p {3.3*per} uic
.options method=trap klu
* no .meas lines: with one, batch mode runs the analysis a second time after the control block
.control
set wr_singlescale
set wr_vecnames
run
let vdd_end = v(vdd)[length(v(vdd))-1]
echo "vdd_end = $&vdd_end"
wrdata seg_random.dat v(in) v(out) v(xdut.cq0) v(xdut.cq1) v(xdut.cq2) v(xdut.cq3) v(xdut.cq4) v(xdut.cq5) v(xdut.cq6) v(xdut.cq7) v(xdut.fq0) v(xdut.fq1) v(xdut.fq2) v(xdut.fq3) v(xdut.fq4) v(xdut.fq5)
.endc
.end
