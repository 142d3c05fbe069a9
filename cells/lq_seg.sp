* lq_seg: delay-line segment of Lerka-Quad
* Devices: 300.

.subckt lqs_nand2 a b y vdd vss np=2
* delay element: two fins; FO1 + 0.15 fF measured 6.2 ps at tt, a coarse step (two gates) of
* about 16 ps in place, below the fine range of the bank
Npa y a vdd vdd pmos_rvt l=20n nfin={np}
Npb y b vdd vdd pmos_rvt l=20n nfin={np}
Nna y a x vss nmos_rvt l=20n nfin=2
Nnb x b vss vss nmos_rvt l=20n nfin=2
Cx x 0 {cwire}
.ends

.subckt lqs_nand2s a b y vdd vss
* control NAND on the latch path: slvt, the path must settle within T/4 - 10 ps at ss
Npa y a vdd vdd pmos_slvt l=20n nfin=2
Npb y b vdd vdd pmos_slvt l=20n nfin=2
Nna y a x vss nmos_slvt l=20n nfin=2
Nnb x b vss vss nmos_slvt l=20n nfin=2
Cx x 0 {cwire}
.ends

.subckt lqs_invn a y vdd vss n=1
* control inverter: n one-fin slvt devices in parallel, one for every fin it drives
Np y a vdd vdd pmos_slvt l=20n nfin=1 m={n}
Nn y a vss vss nmos_slvt l=20n nfin=1 m={n}
.ends

.subckt lqs_latch d en enb x xb rst_n vdd vss nt=2 ni=1
* code latch: transmission gate in, inverter out, weak keeper back, preset to 1
* slvt gate and inverter: with rvt the window closed at ss before the storage node had
* settled, and the keeper alone took 60 ps to finish the coarse bit's edge
Ntn d en x vss nmos_slvt l=20n nfin={nt}
Ntp d enb x vdd pmos_slvt l=20n nfin={nt}
Nip xb x vdd vdd pmos_slvt l=20n nfin={ni}
Nin xb x vss vss nmos_slvt l=20n nfin={ni}
* keeper: 80 nm rvt, so that the gate and the preset overpower it at once
Nkp x xb vdd vdd pmos_rvt l=80n nfin=1
Nkn x xb vss vss nmos_rvt l=80n nfin=1
* preset to the measurement code while rst_n is low
Nrp x rst_n vdd vdd pmos_rvt l=20n nfin=1
Cxb xb 0 {cwire}
.ends

.subckt lqs_latch0 d en enb x xb vdd vss nt=2 ni=1
* fine-code latch: lqs_latch without a preset
* The fine latches take the bus's fine bits through the c7 window during reset instead (ld held
* high by the divider, cq7 preset, the logic's reset word the measurement code, fine 0), so the
* preset devices and their rst inverter (eight devices) were taken out for the ld gate.
Ntn d en x vss nmos_slvt l=20n nfin={nt}
Ntp d enb x vdd pmos_slvt l=20n nfin={nt}
Nip xb x vdd vdd pmos_slvt l=20n nfin={ni}
Nin xb x vss vss nmos_slvt l=20n nfin={ni}
Nkp x xb vdd vdd pmos_rvt l=80n nfin=1
Nkn x xb vss vss nmos_rvt l=80n nfin=1
Cxb xb 0 {cwire}
.ends

.subckt lqs_win arm i o k y vdd vss
* window gate y = !(arm & (i & o | k)), which drives the latches' p gates itself
* slvt, four n fins: the window opens on the output's rise through the n stack (rvt, three fins
* and two inverters: enable 21 ps after the output at tt, 29 ps at ss); four p fins on arm, as
* arm's fall closes the window when ld falls; i and o load their nets as before (six fins each)
Npl y arm vdd vdd pmos_slvt l=20n nfin=4
Npk m1 k vdd vdd pmos_slvt l=20n nfin=2
Npi y i m1 vdd pmos_slvt l=20n nfin=2
Npo y o m1 vdd pmos_slvt l=20n nfin=2
Nnl y arm n1 vss nmos_slvt l=20n nfin=4
Nni n1 i n2 vss nmos_slvt l=20n nfin=4
Nno n2 o vss vss nmos_slvt l=20n nfin=4
Nnk n1 k vss vss nmos_slvt l=20n nfin=4
Cm1 m1 0 {cwire}
Cn1 n1 0 {cwire}
Cn2 n2 0 {cwire}
.ends

.subckt lqs_arm ld a q y vdd vss
* ld gate y = !(ld & (a | q)), q = !y: q rises while ld is high and the input is low (a high)
* and holds until ld falls, so a window opens only on an output rise with ld already high
* The set input is a, not r1: a moves a whole segment delay before the output rise it arms, so
* q has settled either way before a window can open (r1 leaves only the output stage's delay).
* ld's fall is the timed edge: it closes every window before the bus moves, two stages ahead
* of the window gate, so both stages pull hard on it (three p fins on ld, four n fins on q).
* ld sees the six fins of the window gate it replaces, so the divider's edges stay put; a sees
* one fin of each type.
Npl y ld vdd vdd pmos_slvt l=20n nfin=3
Npa m1 a vdd vdd pmos_slvt l=20n nfin=1
Npq y q m1 vdd pmos_slvt l=20n nfin=1
Nnl y ld n1 vss nmos_slvt l=20n nfin=3
Nna n1 a vss vss nmos_slvt l=20n nfin=1
Nnq n1 q vss vss nmos_slvt l=20n nfin=1
Nip q y vdd vdd pmos_slvt l=20n nfin=1
Nin q y vss vss nmos_slvt l=20n nfin=4
Cm1 m1 0 {cwire}
Cn1 n1 0 {cwire}
Cy y 0 {cwire}
.ends

.subckt lqs_mbb p s pass turn vdd vss
* make-before-break control of an even element: pass = p | p_late, turn = !(p & p_late)
* On an increase pass rises one gate after the decode and turn falls four gates after it, so
* the new path (forward, next turn, next return) has settled before the old turn lets go; on a
* decrease turn rises before pass falls. The delay inverters are rvt, like the elements whose
* settling they must outlast.
Nsdp sd p vdd vdd pmos_rvt l=20n nfin=1
Nsdn sd p vss vss nmos_rvt l=20n nfin=1
Npdp pd sd vdd vdd pmos_rvt l=20n nfin=1
Npdn pd sd vss vss nmos_rvt l=20n nfin=1
XP s sd pass vdd vss lqs_nand2s
XT p pd turn vdd vss lqs_nand2s
Csd sd 0 {cwire}
Cpd pd 0 {cwire}
.ends

.subckt lq_seg in out fw1 fw3 fw5 fw7 r8 r6 r4 r2 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss
* input stage: the standard input (two fins) that every replica clock drives
NI1p a in vdd vdd pmos_rvt l=20n nfin=2
NI1n a in vss vss nmos_rvt l=20n nfin=2
Ca a 0 {cwire}
* fine bank: MOS capacitor units, gate on the timed node, source and drain on the bit's
* control line. An NMOS unit on a (control low when set) slows a's fall, the input's rise; a
* PMOS unit on r1 (control high when set) slows r1's rise, the input's fall. a and r1 share a
* polarity and both lie outside the taps. A cleared unit still loads its node with its overlap
* capacitance, so the units are few and long: bit 0 one NMOS unit of half size, bit 1 one PMOS
* unit, bit k >= 2 2^(k-2) units on each node. r1's units are 118 nm, which sets the two edges'
* ranges about equal (the PMOS half gains on the NMOS half from ff to ss, by 15 %).
NFA0 fqb0 a fqb0 vss nmos_rvt l=48n nfin=1 m=1
NFR1 fg1 r1 fg1 vdd pmos_rvt l=118n nfin=1 m=1
NFA2 fqb2 a fqb2 vss nmos_rvt l=95n nfin=1 m=1
NFR2 fg2 r1 fg2 vdd pmos_rvt l=118n nfin=1 m=1
NFA3 fqb3 a fqb3 vss nmos_rvt l=95n nfin=1 m=2
NFR3 fg3 r1 fg3 vdd pmos_rvt l=118n nfin=1 m=2
NFA4 fqb4 a fqb4 vss nmos_rvt l=95n nfin=1 m=4
NFR4 fg4 r1 fg4 vdd pmos_rvt l=118n nfin=1 m=4
NFA5 fqb5 a fqb5 vss nmos_rvt l=95n nfin=1 m=8
NFR5 fg5 r1 fg5 vdd pmos_rvt l=118n nfin=1 m=8
* delay elements: forward F = NAND(fwd, pass), turn T = NAND(fwd, turn), return R = NAND(T, R next)
* R_1 has three p fins: r1's rise (the input's fall) was the slow, corner-dependent part of
* the fall delay, and the r1 units' share of it (rise and fall drifted 3.5 ps apart from ff
* to ss with two fins)
XF_1 a cq0 fw1 vdd vss lqs_nand2
XT_1 a cqb0 tn1 vdd vss lqs_nand2
XR_1 tn1 r2 r1 vdd vss lqs_nand2 np=3
XF_2 fw1 ps2 fw2 vdd vss lqs_nand2
XT_2 fw1 tr2 tn2 vdd vss lqs_nand2
XR_2 tn2 r3 r2 vdd vss lqs_nand2
XF_3 fw2 p3 fw3 vdd vss lqs_nand2
XT_3 fw2 s3 tn3 vdd vss lqs_nand2
XR_3 tn3 r4 r3 vdd vss lqs_nand2
XF_4 fw3 ps4 fw4 vdd vss lqs_nand2
XT_4 fw3 tr4 tn4 vdd vss lqs_nand2
XR_4 tn4 r5 r4 vdd vss lqs_nand2
XF_5 fw4 p5 fw5 vdd vss lqs_nand2
XT_5 fw4 s5 tn5 vdd vss lqs_nand2
XR_5 tn5 r6 r5 vdd vss lqs_nand2
XF_6 fw5 ps6 fw6 vdd vss lqs_nand2
XT_6 fw5 tr6 tn6 vdd vss lqs_nand2
XR_6 tn6 r7 r6 vdd vss lqs_nand2
XF_7 fw6 p7 fw7 vdd vss lqs_nand2
XT_7 fw6 s7 tn7 vdd vss lqs_nand2
XR_7 tn7 r8 r7 vdd vss lqs_nand2
* element 8 always turns: inverters in place of NANDs with one input tied high, the turn and
* return ones with one n fin (the tied NAND's two-fin stack); the forward one only loads fw7
NT8p tn8 fw7 vdd vdd pmos_rvt l=20n nfin=2
NT8n tn8 fw7 vss vss nmos_rvt l=20n nfin=1
NR8p r8 tn8 vdd vdd pmos_rvt l=20n nfin=2
NR8n r8 tn8 vss vss nmos_rvt l=20n nfin=1
NF8p fw8 fw7 vdd vdd pmos_rvt l=20n nfin=2
NF8n fw8 fw7 vss vss nmos_rvt l=20n nfin=2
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
* taps fw1 fw3 fw5 fw7 r8 r6 r4 r2 (ports): true-polarity nodes two gate stages apart
* output stage: drives the next segment's input, the window gates and a replica load; four p
* and two n fins set rise and fall delays equal at f0 (with three and three the fall was
* 2.2 ps slower at tt, with R_1's three p fins)
NI2p out r1 vdd vdd pmos_rvt l=20n nfin=4
NI2n out r1 vss vss nmos_rvt l=20n nfin=2
* prefix decode: p_j = c_(j-1) & p_(j-1), s_j = !p_j; element 1 reads latch 0 directly
* A stored word turns at its first cleared bit and every element after it turns too, so no
* word can stop the segment's own latch clock.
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
* make-before-break on the even elements, which see the input high inside the window and so
* switch live; the odd ones are idle there and take p_j and s_j directly
XB2 p2 s2 ps2 tr2 vdd vss lqs_mbb
XB4 p4 s4 ps4 tr4 vdd vss lqs_mbb
XB6 p6 s6 ps6 tr6 vdd vss lqs_mbb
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
Cps2 ps2 0 {cwire}
Cps4 ps4 0 {cwire}
Cps6 ps6 0 {cwire}
Ctr2 tr2 0 {cwire}
Ctr4 tr4 0 {cwire}
Ctr6 tr6 0 {cwire}
* latch window: en = arm & (in & out | cq7), arm = ld armed while the input is low
* With ld itself in the window, ld's rise inside a segment's in & out window opened a runt
* there: the bits started to move and the keepers pulled back those short of vdd/2.
* Stored bit 7 is one only at the measurement code: there the latches follow the bus for all of
* ld, so the first code after a measurement loads whatever the line's delay (the in & out window
* vanishes near half a period); outputs are gated during acquisition.
XA1 ld a arm armb vdd vss lqs_arm
XW1 arm in out k7 enb vdd vss lqs_win
* c7 term through two slow inverters: when latch 7 itself closes the window (the first code
* after a measurement), every other latch must have loaded first (undelayed, the slvt latch 7
* won that race and left fine bits at the preset at tt, C5, 4 GHz, where no in & out window
* follows to mend them)
Nk1p k1 cq7 vdd vdd pmos_rvt l=40n nfin=1
Nk1n k1 cq7 vss vss nmos_rvt l=40n nfin=1
Nk2p k7 k1 vdd vdd pmos_rvt l=40n nfin=1
Nk2n k7 k1 vss vss nmos_rvt l=40n nfin=1
Ck1 k1 0 {cwire}
Ck7 k7 0 {cwire}
XW2 enb en vdd vss lqs_invn n=6
Carm arm 0 {cwire}
Carmb armb 0 {cwire}
Cenb enb 0 {cwire}
Cen en 0 {cwire}
* coarse latches; c7 is stored for the window only, element 8 always turns
XL0 c0 en enb cq0 cqb0 rst_n vdd vss lqs_latch ni=2
XL1 c1 en enb cq1 cqb1 rst_n vdd vss lqs_latch
XL2 c2 en enb cq2 cqb2 rst_n vdd vss lqs_latch
XL3 c3 en enb cq3 cqb3 rst_n vdd vss lqs_latch
XL4 c4 en enb cq4 cqb4 rst_n vdd vss lqs_latch
XL5 c5 en enb cq5 cqb5 rst_n vdd vss lqs_latch
XL6 c6 en enb cq6 cqb6 rst_n vdd vss lqs_latch
XL7 c7 en enb cq7 cqb7 rst_n vdd vss lqs_latch
Ccq0 cq0 0 {cwire}
Ccq1 cq1 0 {cwire}
Ccq2 cq2 0 {cwire}
Ccq3 cq3 0 {cwire}
Ccq4 cq4 0 {cwire}
Ccq5 cq5 0 {cwire}
Ccq6 cq6 0 {cwire}
Ccq7 cq7 0 {cwire}
* fine latches and control lines
* The NMOS units on a hang on their latch's inverter (low when set), the PMOS units on r1 on
* one more inverter (high when set); each inverter has about a fin for each unit fin it drives
* (with one fin on the a units the fall lost 0.2 ps from code 15 to 16). The r1 lines have the
* later deadline: the input's next edge reaches r1 a segment delay after a.
* The fine latches take fine 0 with the measurement code: at that code the fine banks are
* cleared, so a boundary between segments is as short as the TDC's tap pitch allows.
XM0 f0 en enb fq0 fqb0 vdd vss lqs_latch0 nt=1 ni=1
XM1 f1 en enb fq1 fqb1 vdd vss lqs_latch0 nt=1 ni=1
XM2 f2 en enb fq2 fqb2 vdd vss lqs_latch0 nt=1 ni=1
XM3 f3 en enb fq3 fqb3 vdd vss lqs_latch0 nt=1 ni=2
XM4 f4 en enb fq4 fqb4 vdd vss lqs_latch0 nt=2 ni=3
XM5 f5 en enb fq5 fqb5 vdd vss lqs_latch0 nt=2 ni=6
XG1 fqb1 fg1 vdd vss lqs_invn n=1
XG2 fqb2 fg2 vdd vss lqs_invn n=1
XG3 fqb3 fg3 vdd vss lqs_invn n=2
XG4 fqb4 fg4 vdd vss lqs_invn n=3
XG5 fqb5 fg5 vdd vss lqs_invn n=6
Cfg1 fg1 0 {cwire}
Cfg2 fg2 0 {cwire}
Cfg3 fg3 0 {cwire}
Cfg4 fg4 0 {cwire}
Cfg5 fg5 0 {cwire}
Cfq0 fq0 0 {cwire}
Cfq1 fq1 0 {cwire}
Cfq2 fq2 0 {cwire}
Cfq3 fq3 0 {cwire}
Cfq4 fq4 0 {cwire}
Cfq5 fq5 0 {cwire}
.ends
