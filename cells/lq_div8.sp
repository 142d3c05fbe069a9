* lq_div8: divide-by-8 of ck for Lerka-Quad (ASAP7, hand-written).
* A 4-stage Johnson (twisted-ring) counter of static master-slave flip-flops, all clocked on the
* FALL of ck, so ck_div changes a flip-flop delay after a ck fall, half a ck period away from the
* ck rises on which lq_bbpd samples, and the ck fall in the middle of ck_div's high phase is the
* second one after ck_div rises.
* Each slave holds the complement of its state bit: X = sb = NOT Q. Ring: Q1' = Q0, Q2' = Q1,
* Q3' = Q2, and the self-correcting first bit Q0' = NOT Q3 AND (Q1 OR NOT Q2) (the plain ring
* has Q0' = NOT Q3). On the eight states of the count it is the plain ring; each of the eight
* other states reaches the count within five ck periods (all 16 enumerated), so no power-up
* state is illegal for long.
* Count (Q0..Q3): 0000 1000 1100 1110 | 1111 0111 0011 0001; ck_div = Q3, high 4 ck periods.
* rst_n low forces every slave to X = 1 (Q = 0000, ck_div low, ld high) asynchronously; with ck
* running the masters then hold the next state. Released while ck is low the count may step at
* once to 1000 (ck_div stays low); the first ck_div rise comes 3 or 4 ck falls after release.
* ld = X3 = NOT ck_div, taken one inverter before ck_div: it falls before ck_div rises.
* strobe: high while the slaves (which change on ck falls) hold the state 0111, from the first
* to the second ck fall after ck_div rises. The TDC's gate ck & strobe is then high in the one
* ck-high phase between them and closes at the second fall, in the middle of ck_div's high
* phase; the strobe falls a slave delay after that fall, while ck is low, so the gate cannot
* reopen at the next ck rise. Q0 and Q1 never change on the same fall, so the decode has no glitch.
* Clock: ck -> standard input (p1) -> A (p2 = ck) -> B (p3 = NOT ck); every latch gate uses p2
* and p3 only, both from sized inverters, so the two phases overlap by one inverter delay (B).
* Measured (bench_div8; 4.4 and 3.6 GHz at tt, ss, ff): divide ratio 8, ck_div duty 50.12 to
* 50.28 %, ck fall to ck_div rise 40 ps (ff), 53 (tt), 73 (ss); strobe spans one ck fall, the
* second after the ck_div rise, at least 53 ps after the strobe rises; ld falls 8 to 16 ps before
* ck_div rises and rises 8 to 18 ps before it falls; all 8 states outside the count reach it.
* Devices: 90.
.subckt lq_div8 ck rst_n ck_div ld strobe vdd vss
* standard input: one nfin=2 inverter (the load every replica output sees)
Nnc p1 ck vss vss nmos_rvt l=20n nfin=2
Npc p1 ck vdd vdd pmos_rvt l=20n nfin=2
* A: 5 fins drive 16 one-fin gates plus B (effort about 3); B: 5 fins drive 16 gates
Nna p2 p1 vss vss nmos_rvt l=20n nfin=5
Npa p2 p1 vdd vdd pmos_rvt l=20n nfin=5
Nnb p3 p2 vss vss nmos_rvt l=20n nfin=5
Npb p3 p2 vdd vdd pmos_rvt l=20n nfin=5
* ---- flip-flop 0: D = y0 (the correction gate), stores X0
* master, transparent while ck is high (n p2, p p3); all latch devices 1 fin
Nt0n m0 p2 y0 vss nmos_rvt l=20n nfin=1
Nt0p m0 p3 y0 vdd pmos_rvt l=20n nfin=1
Ni0n mb0 m0 vss vss nmos_rvt l=20n nfin=1
Ni0p mb0 m0 vdd vdd pmos_rvt l=20n nfin=1
Nf0n mf0 mb0 vss vss nmos_rvt l=20n nfin=1
Nf0p mf0 mb0 vdd vdd pmos_rvt l=20n nfin=1
Ng0n m0 p3 mf0 vss nmos_rvt l=20n nfin=1
Ng0p m0 p2 mf0 vdd pmos_rvt l=20n nfin=1
* slave, transparent while ck is low (n p3, p p2); x0 = NAND(s0, rst_n), reset forces x0 = 1
Nu0n s0 p3 mb0 vss nmos_rvt l=20n nfin=1
Nu0p s0 p2 mb0 vdd pmos_rvt l=20n nfin=1
Nd0a x0 s0 d0 vss nmos_rvt l=20n nfin=2
Nd0b d0 rst_n vss vss nmos_rvt l=20n nfin=2
Nd0c x0 s0 vdd vdd pmos_rvt l=20n nfin=1
Nd0d x0 rst_n vdd vdd pmos_rvt l=20n nfin=1
Nh0n sf0 x0 vss vss nmos_rvt l=20n nfin=1
Nh0p sf0 x0 vdd vdd pmos_rvt l=20n nfin=1
Nk0n s0 p2 sf0 vss nmos_rvt l=20n nfin=1
Nk0p s0 p3 sf0 vdd pmos_rvt l=20n nfin=1
* ---- flip-flop 1: D = x0
Nt1n m1 p2 x0 vss nmos_rvt l=20n nfin=1
Nt1p m1 p3 x0 vdd pmos_rvt l=20n nfin=1
Ni1n mb1 m1 vss vss nmos_rvt l=20n nfin=1
Ni1p mb1 m1 vdd vdd pmos_rvt l=20n nfin=1
Nf1n mf1 mb1 vss vss nmos_rvt l=20n nfin=1
Nf1p mf1 mb1 vdd vdd pmos_rvt l=20n nfin=1
Ng1n m1 p3 mf1 vss nmos_rvt l=20n nfin=1
Ng1p m1 p2 mf1 vdd pmos_rvt l=20n nfin=1
Nu1n s1 p3 mb1 vss nmos_rvt l=20n nfin=1
Nu1p s1 p2 mb1 vdd pmos_rvt l=20n nfin=1
Nd1a x1 s1 d1 vss nmos_rvt l=20n nfin=2
Nd1b d1 rst_n vss vss nmos_rvt l=20n nfin=2
Nd1c x1 s1 vdd vdd pmos_rvt l=20n nfin=1
Nd1d x1 rst_n vdd vdd pmos_rvt l=20n nfin=1
Nh1n sf1 x1 vss vss nmos_rvt l=20n nfin=1
Nh1p sf1 x1 vdd vdd pmos_rvt l=20n nfin=1
Nk1n s1 p2 sf1 vss nmos_rvt l=20n nfin=1
Nk1p s1 p3 sf1 vdd pmos_rvt l=20n nfin=1
* ---- flip-flop 2: D = x1
Nt2n m2 p2 x1 vss nmos_rvt l=20n nfin=1
Nt2p m2 p3 x1 vdd pmos_rvt l=20n nfin=1
Ni2n mb2 m2 vss vss nmos_rvt l=20n nfin=1
Ni2p mb2 m2 vdd vdd pmos_rvt l=20n nfin=1
Nf2n mf2 mb2 vss vss nmos_rvt l=20n nfin=1
Nf2p mf2 mb2 vdd vdd pmos_rvt l=20n nfin=1
Ng2n m2 p3 mf2 vss nmos_rvt l=20n nfin=1
Ng2p m2 p2 mf2 vdd pmos_rvt l=20n nfin=1
Nu2n s2 p3 mb2 vss nmos_rvt l=20n nfin=1
Nu2p s2 p2 mb2 vdd pmos_rvt l=20n nfin=1
Nd2a x2 s2 d2 vss nmos_rvt l=20n nfin=2
Nd2b d2 rst_n vss vss nmos_rvt l=20n nfin=2
Nd2c x2 s2 vdd vdd pmos_rvt l=20n nfin=1
Nd2d x2 rst_n vdd vdd pmos_rvt l=20n nfin=1
Nh2n sf2 x2 vss vss nmos_rvt l=20n nfin=1
Nh2p sf2 x2 vdd vdd pmos_rvt l=20n nfin=1
Nk2n s2 p2 sf2 vss nmos_rvt l=20n nfin=1
Nk2p s2 p3 sf2 vdd pmos_rvt l=20n nfin=1
* ---- flip-flop 3: D = x2; x3 is ld, its NAND drives five segment gates and the ck_div inverter
Nt3n m3 p2 x2 vss nmos_rvt l=20n nfin=1
Nt3p m3 p3 x2 vdd pmos_rvt l=20n nfin=1
Ni3n mb3 m3 vss vss nmos_rvt l=20n nfin=1
Ni3p mb3 m3 vdd vdd pmos_rvt l=20n nfin=1
Nf3n mf3 mb3 vss vss nmos_rvt l=20n nfin=1
Nf3p mf3 mb3 vdd vdd pmos_rvt l=20n nfin=1
Ng3n m3 p3 mf3 vss nmos_rvt l=20n nfin=1
Ng3p m3 p2 mf3 vdd pmos_rvt l=20n nfin=1
Nu3n s3 p3 mb3 vss nmos_rvt l=20n nfin=1
Nu3p s3 p2 mb3 vdd pmos_rvt l=20n nfin=1
Nd3a ld s3 d3 vss nmos_rvt l=20n nfin=4
Nd3b d3 rst_n vss vss nmos_rvt l=20n nfin=4
Nd3c ld s3 vdd vdd pmos_rvt l=20n nfin=2
Nd3d ld rst_n vdd vdd pmos_rvt l=20n nfin=2
Nh3n sf3 ld vss vss nmos_rvt l=20n nfin=1
Nh3p sf3 ld vdd vdd pmos_rvt l=20n nfin=1
Nk3n s3 p2 sf3 vss nmos_rvt l=20n nfin=1
Nk3p s3 p3 sf3 vdd pmos_rvt l=20n nfin=1
* ---- correction gate: y0 = X0' = NOT(X3 AND (s1 OR X2)), s1 = NOT X1 (a gate input only)
Nya y0 ld ya vss nmos_rvt l=20n nfin=2
Nyb ya s1 vss vss nmos_rvt l=20n nfin=2
Nyc ya x2 vss vss nmos_rvt l=20n nfin=2
Nyd y0 ld vdd vdd pmos_rvt l=20n nfin=1
Nye y0 s1 yp vdd pmos_rvt l=20n nfin=2
Nyf yp x2 vdd vdd pmos_rvt l=20n nfin=2
* ---- strobe = NOR(s0, x1) = NOT Q0 AND Q1: the slaves hold 0111 for one ck period
Nsa strobe s0 vss vss nmos_rvt l=20n nfin=1
Nsb strobe x1 vss vss nmos_rvt l=20n nfin=2
Nsc sp x1 vdd vdd pmos_rvt l=20n nfin=2
Nsd strobe s0 sp vdd pmos_rvt l=20n nfin=2
* ---- ck_div = NOT ld: 4 fins drive the logic's input, lq_bbpd's and lq_tdc's recapture clocks
Nvn ck_div ld vss vss nmos_rvt l=20n nfin=4
Nvp ck_div ld vdd vdd pmos_rvt l=20n nfin=4
* wire load of every internal net
Cp1 p1 0 {cwire}
Cp2 p2 0 {cwire}
Cp3 p3 0 {cwire}
Cm0 m0 0 {cwire}
Cmb0 mb0 0 {cwire}
Cmf0 mf0 0 {cwire}
Cs0 s0 0 {cwire}
Cx0 x0 0 {cwire}
Cd0 d0 0 {cwire}
Csf0 sf0 0 {cwire}
Cm1 m1 0 {cwire}
Cmb1 mb1 0 {cwire}
Cmf1 mf1 0 {cwire}
Cs1 s1 0 {cwire}
Cx1 x1 0 {cwire}
Cd1 d1 0 {cwire}
Csf1 sf1 0 {cwire}
Cm2 m2 0 {cwire}
Cmb2 mb2 0 {cwire}
Cmf2 mf2 0 {cwire}
Cs2 s2 0 {cwire}
Cx2 x2 0 {cwire}
Cd2 d2 0 {cwire}
Csf2 sf2 0 {cwire}
Cm3 m3 0 {cwire}
Cmb3 mb3 0 {cwire}
Cmf3 mf3 0 {cwire}
Cs3 s3 0 {cwire}
Cd3 d3 0 {cwire}
Csf3 sf3 0 {cwire}
Cy0 y0 0 {cwire}
Cya ya 0 {cwire}
Cyp yp 0 {cwire}
Csp sp 0 {cwire}
.ends lq_div8
