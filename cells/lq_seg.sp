* lq_seg: one delay-line segment of Lerka-Quad (four in the master line, one in the slave).
*
* in -> I1 (standard input inverter, node a, carries the switched-load fine bank) -> eight
* NAND delay elements in the pass / turn / return scheme -> I2 -> out. Non-inverting.
* Element j: forward F_j = NAND(fwd_{j-1}, pass_j), turn T_j = NAND(fwd_{j-1}, turn_j),
* return R_j = NAND(T_j, R_{j+1}), R_9 = vdd. The signal runs forward to the first element
* with pass = 0, turns there and comes back: delay = 2 + 2k gate delays for a turn at element
* k (coarse code C = k-1). pass_j is a prefix AND of the stored coarse bits (pass_1 = c0,
* pass_j = c_{j-1} & pass_{j-1}), so any stored word gives exactly one turn point, and
* element 8 always turns: no stored state can stop the segment's own latch clock.
* Fine: six binary-weighted transmission-gate switched capacitors, each split between node a
* and node r1 so that both edges move alike.
* Code latch: fourteen static latches, preset to the measurement code (all ones) while
* rst_n is low, transparent while ld & in & out (the quarter period in which the segment
* holds no edge: its output has risen, its input has not yet fallen).
* Taps (ports 3 to 10) are the true-polarity nodes two gate stages apart: fw1 fw3 fw5 fw7
* r8 r6 r4 r2 (stages 2, 4, ... 16 from in at the measurement code).
*
* Devices: 4 (in/out) + 32 (8 elements x 3 NAND2... 24 NAND2 x 4 = 96) + 36 (prefix)
* + 12 (fine switches) + 98 (14 latches x 7) + 8 (window) = see doc/devices.md.

.subckt lqs_inv a y vdd vss
* unit inverter for the segment's control paths: one fin each, the smallest device
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends

.subckt lqs_nand2 a b y vdd vss
* delay-element NAND: two fins each; FO1 + 0.15 fF measured 6.2 ps at tt, which sets a
* coarse step (two gates) of about 12.5 ps, below the fine range of the bank on node a
Npa y a vdd vdd pmos_rvt l=20n nfin=2
Npb y b vdd vdd pmos_rvt l=20n nfin=2
Nna y a x vss nmos_rvt l=20n nfin=2
Nnb x b vss vss nmos_rvt l=20n nfin=2
Cx x 0 {cwire}
.ends

.subckt lqs_nand2s a b y vdd vss
* control NAND of the prefix decode: two fins, it is on the latch path (within T/4 - 10 ps)
Npa y a vdd vdd pmos_rvt l=20n nfin=2
Npb y b vdd vdd pmos_rvt l=20n nfin=2
Nna y a x vss nmos_rvt l=20n nfin=2
Nnb x b vss vss nmos_rvt l=20n nfin=2
Cx x 0 {cwire}
.ends

.subckt lqs_latch d en enb x xb rst_n vdd vss nt=1 ni=1
* static code latch: transmission gate in (nt fins), inverter out (ni fins, sized for what xb
* drives), weak keeper back, preset to 1. The path from the window's opening to the switched
* node must settle within T/4 - 10 ps (46.8 ps at 4.4 GHz, ss): a one-fin inverter that drove a
* big fine-line load flipped so slowly that the keeper restored the old bit when the gate closed
Ntn d en x vss nmos_rvt l=20n nfin={nt}
Ntp d enb x vdd pmos_rvt l=20n nfin={nt}
Nip xb x vdd vdd pmos_rvt l=20n nfin={ni}
Nin xb x vss vss nmos_rvt l=20n nfin={ni}
* keeper: 80 nm gates, so that the transmission gate and the preset overpower it at once
Nkp x xb vdd vdd pmos_rvt l=80n nfin=1
Nkn x xb vss vss nmos_rvt l=80n nfin=1
* preset to the measurement code (one) while rst_n is low
Nrp x rst_n vdd vdd pmos_rvt l=20n nfin=1
Cxb xb 0 {cwire}
.ends

.subckt lq_seg in out fw1 fw3 fw5 fw7 r8 r6 r4 r2 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss
* ---- input stage: the standard input (two fins) that every replica clock drives
NI1p a in vdd vdd pmos_rvt l=20n nfin=2
NI1n a in vss vss nmos_rvt l=20n nfin=2
Ca a 0 {cwire}
* ---- fine bank: MOS-capacitor units, gate on the timed node and source/drain on the bit's
*      control line: no series switch and no floating node. An NMOS unit on node a has a channel
*      only while its control is low (bit set) and slows a's falling edge most; a PMOS unit on
*      node r1 only while its control is high (bit set) and slows r1's rising edge most; a and
*      r1 have the same polarity, so bits split between them move both edges alike.
*      A cleared unit still loads its node with its two overlap capacitances, independent of L
*      and threshold (measured: one-fin 20 nm units, 63 on each node, added 26 ps to the
*      shortest delay whatever the gate length or threshold, while 30 nm gates raised the range
*      from 20 to 28 ps). So the units are one fin with 40 nm gates, the unit of weight being
*      half of one (bit 0 is a single 20 nm device): 32 devices' overlap for 63 weights.
*      bit 0: 1 x 20 nm NMOS on a; bit 1: 1 x 40 nm PMOS on r1; bit k >= 2: 2^(k-2) x 40 nm on
*      each node.
NFA0 fqb0 a fqb0 vss nmos_rvt l=48n nfin=1 m=1
NFR1 fg1 r1 fg1 vdd pmos_rvt l=85n nfin=1 m=1
NFA2 fqb2 a fqb2 vss nmos_rvt l=95n nfin=1 m=1
NFR2 fg2 r1 fg2 vdd pmos_rvt l=85n nfin=1 m=1
NFA3 fqb3 a fqb3 vss nmos_rvt l=95n nfin=1 m=2
NFR3 fg3 r1 fg3 vdd pmos_rvt l=85n nfin=1 m=2
NFA4 fqb4 a fqb4 vss nmos_rvt l=95n nfin=1 m=4
NFR4 fg4 r1 fg4 vdd pmos_rvt l=85n nfin=1 m=4
NFA5 fqb5 a fqb5 vss nmos_rvt l=95n nfin=1 m=8
NFR5 fg5 r1 fg5 vdd pmos_rvt l=85n nfin=1 m=8
* ---- eight delay elements
XF_1 a cq0 fw1 vdd vss lqs_nand2
XT_1 a cqb0 tn1 vdd vss lqs_nand2
XR_1 tn1 r2 r1 vdd vss lqs_nand2
XF_2 fw1 p2 fw2 vdd vss lqs_nand2
XT_2 fw1 s2 tn2 vdd vss lqs_nand2
XR_2 tn2 r3 r2 vdd vss lqs_nand2
XF_3 fw2 p3 fw3 vdd vss lqs_nand2
XT_3 fw2 s3 tn3 vdd vss lqs_nand2
XR_3 tn3 r4 r3 vdd vss lqs_nand2
XF_4 fw3 p4 fw4 vdd vss lqs_nand2
XT_4 fw3 s4 tn4 vdd vss lqs_nand2
XR_4 tn4 r5 r4 vdd vss lqs_nand2
XF_5 fw4 p5 fw5 vdd vss lqs_nand2
XT_5 fw4 s5 tn5 vdd vss lqs_nand2
XR_5 tn5 r6 r5 vdd vss lqs_nand2
XF_6 fw5 p6 fw6 vdd vss lqs_nand2
XT_6 fw5 s6 tn6 vdd vss lqs_nand2
XR_6 tn6 r7 r6 vdd vss lqs_nand2
XF_7 fw6 p7 fw7 vdd vss lqs_nand2
XT_7 fw6 s7 tn7 vdd vss lqs_nand2
XR_7 tn7 r8 r7 vdd vss lqs_nand2
* element 8 always turns; its forward gate stays as a load equal to the others' (output unused)
XF_8 fw7 vss fw8 vdd vss lqs_nand2
XT_8 fw7 vdd tn8 vdd vss lqs_nand2
XR_8 tn8 vdd r8 vdd vss lqs_nand2
Cfw1 fw1 0 {cwire}
Cfw2 fw2 0 {cwire}
Cfw3 fw3 0 {cwire}
Cfw4 fw4 0 {cwire}
Cfw5 fw5 0 {cwire}
Cfw6 fw6 0 {cwire}
Cfw7 fw7 0 {cwire}
Cfw8 fw8 0 {cwire}
Ctn1 tn1 0 {cwire}
Ctn2 tn2 0 {cwire}
Ctn3 tn3 0 {cwire}
Ctn4 tn4 0 {cwire}
Ctn5 tn5 0 {cwire}
Ctn6 tn6 0 {cwire}
Ctn7 tn7 0 {cwire}
Ctn8 tn8 0 {cwire}
Cr1 r1 0 {cwire}
Cr2 r2 0 {cwire}
Cr3 r3 0 {cwire}
Cr4 r4 0 {cwire}
Cr5 r5 0 {cwire}
Cr6 r6 0 {cwire}
Cr7 r7 0 {cwire}
Cr8 r8 0 {cwire}
* ---- taps: the ports fw1 fw3 fw5 fw7 r8 r6 r4 r2, true-polarity nodes two stages apart,
*      loaded by the TDC's transmission gates or, on the slave, by identical dummies
* ---- output stage: three fins drive the next segment's input, the window gates and one
*      output-buffer-sized replica load
NI2p out r1 vdd vdd pmos_rvt l=20n nfin=3
NI2n out r1 vss vss nmos_rvt l=20n nfin=3
* ---- prefix decode: pass_j = c_{j-1} & pass_{j-1}; turn_j = !pass_j
*      pass_1 and turn_1 are latch 0's two outputs
XS2 cq1 cq0 s2 vdd vss lqs_nand2s
XP2 s2 p2 vdd vss lqs_invn n=2
XS3 cq2 p2 s3 vdd vss lqs_nand2s
XP3 s3 p3 vdd vss lqs_invn n=2
XS4 cq3 p3 s4 vdd vss lqs_nand2s
XP4 s4 p4 vdd vss lqs_invn n=2
XS5 cq4 p4 s5 vdd vss lqs_nand2s
XP5 s5 p5 vdd vss lqs_invn n=2
XS6 cq5 p5 s6 vdd vss lqs_nand2s
XP6 s6 p6 vdd vss lqs_invn n=2
XS7 cq6 p6 s7 vdd vss lqs_nand2s
XP7 s7 p7 vdd vss lqs_invn n=2
Cp2 p2 0 {cwire}
Cp3 p3 0 {cwire}
Cp4 p4 0 {cwire}
Cp5 p5 0 {cwire}
Cp6 p6 0 {cwire}
Cp7 p7 0 {cwire}
Cs2 s2 0 {cwire}
Cs3 s3 0 {cwire}
Cs4 s4 0 {cwire}
Cs5 s5 0 {cwire}
Cs6 s6 0 {cwire}
Cs7 s7 0 {cwire}
* c7 is stored like the others (the bus is eight bits) but element 8 always turns
* ---- latch window: en = ld & (in & out | cq7). Stored bit 7 is one only at the
*      measurement code; there the latches follow the bus for all of ld, so the first code
*      after a measurement loads whatever the line's delay (the in & out window vanishes when
*      the delay is near half a period); outputs are gated during acquisition
XW1 ld in out cq7 w1 vdd vss lqs_win
XW2 w1 en vdd vss lqs_invn n=4
XW3 en enb vdd vss lqs_invn n=4
Cw1 w1 0 {cwire}
Cen en 0 {cwire}
Cenb enb 0 {cwire}
* ---- fourteen code latches
XL0 c0 en enb cq0 cqb0 rst_n vdd vss lqs_latch ni=2
XL1 c1 en enb cq1 cqb1 rst_n vdd vss lqs_latch
XL2 c2 en enb cq2 cqb2 rst_n vdd vss lqs_latch
XL3 c3 en enb cq3 cqb3 rst_n vdd vss lqs_latch
XL4 c4 en enb cq4 cqb4 rst_n vdd vss lqs_latch
XL5 c5 en enb cq5 cqb5 rst_n vdd vss lqs_latch
XL6 c6 en enb cq6 cqb6 rst_n vdd vss lqs_latch
XL7 c7 en enb cq7 cqb7 rst_n vdd vss lqs_latch
* control lines: the NMOS units on node a hang on their latch's inverter output (low when the
* bit is set), the PMOS units on node r1 on one more inverter (fg, high when set); each inverter
* has about one fin for each unit fin it drives (with a one-fin latch inverter on the NMOS units
* the falling edge lost 0.2 ps from code 15 to 16; the r1 units have the later deadline, the
* input's next edge reaches r1 a segment delay after node a)
XG1 fqb1 fg1 vdd vss lqs_invn n=1
Cfg1 fg1 0 {cwire}
XG2 fqb2 fg2 vdd vss lqs_invn n=1
Cfg2 fg2 0 {cwire}
XG3 fqb3 fg3 vdd vss lqs_invn n=2
Cfg3 fg3 0 {cwire}
XG4 fqb4 fg4 vdd vss lqs_invn n=3
Cfg4 fg4 0 {cwire}
XG5 fqb5 fg5 vdd vss lqs_invn n=6
Cfg5 fg5 0 {cwire}
XM0 f0 en enb fq0 fqb0 rst_n vdd vss lqs_latch nt=1 ni=1
XM1 f1 en enb fq1 fqb1 rst_n vdd vss lqs_latch nt=1 ni=1
XM2 f2 en enb fq2 fqb2 rst_n vdd vss lqs_latch nt=1 ni=1
XM3 f3 en enb fq3 fqb3 rst_n vdd vss lqs_latch nt=1 ni=2
XM4 f4 en enb fq4 fqb4 rst_n vdd vss lqs_latch nt=2 ni=3
XM5 f5 en enb fq5 fqb5 rst_n vdd vss lqs_latch nt=2 ni=6
Ccq0 cq0 0 {cwire}
Ccq1 cq1 0 {cwire}
Ccq2 cq2 0 {cwire}
Ccq3 cq3 0 {cwire}
Ccq4 cq4 0 {cwire}
Ccq5 cq5 0 {cwire}
Ccq6 cq6 0 {cwire}
Ccq7 cq7 0 {cwire}
Cfq0 fq0 0 {cwire}
Cfq1 fq1 0 {cwire}
Cfq2 fq2 0 {cwire}
Cfq3 fq3 0 {cwire}
Cfq4 fq4 0 {cwire}
Cfq5 fq5 0 {cwire}
.ends

.subckt lqs_win ld i o k y vdd vss
* latch-window gate y = !(ld & (i & o | k)): three fins, so that it opens the latches soon
* after the output's rise (with two fins and one inverter driving all fourteen gates, the enable
* came 29 ps after the output at tt, 40 ps at ss: its delay eats into the quarter period)
Npl y ld vdd vdd pmos_rvt l=20n nfin=3
Npk m1 k vdd vdd pmos_rvt l=20n nfin=3
Npi y i m1 vdd pmos_rvt l=20n nfin=3
Npo y o m1 vdd pmos_rvt l=20n nfin=3
Nnl y ld n1 vss nmos_rvt l=20n nfin=3
Nni n1 i n2 vss nmos_rvt l=20n nfin=3
Nno n2 o vss vss nmos_rvt l=20n nfin=3
Nnk n1 k vss vss nmos_rvt l=20n nfin=3
Cm1 m1 0 {cwire}
Cn1 n1 0 {cwire}
Cn2 n2 0 {cwire}
.ends

.subckt lqs_invn a y vdd vss n=1
* fine-gate driver: n one-fin devices in parallel, one for every switch fin it drives
Np y a vdd vdd pmos_rvt l=20n nfin=1 m={n}
Nn y a vss vss nmos_rvt l=20n nfin=1 m={n}
.ends
