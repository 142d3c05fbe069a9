* lq_core: Lerka-Quad's analog core, every block as transistors (cells/*.sp), wired.
* ck_pad -> lq_inbuf -> ck_m -> four master segments -> lq_bbpd d; ck_pd -> lq_bbpd ck;
* ck_s -> slave segment -> lq_obuf -> out90; ck_o -> lq_obuf -> out0; ck_x -> lq_div8,
* lq_refdet and the TDC clock. The masters' code bus (c, f), the slave's own code bus (cs, fs),
* tdc_en and oe come from the logic; ck_div, bb_q, ref_lost and the TDC word q1..q32 go to it.
* Equal loads (review R1): every segment output drives one segment input (the next segment, or
* lq_segin) and one standard input (lq_bbpd's d, lq_obuf's in, or lq_stdin); ck_m, ck_pd, ck_s
* and ck_o each drive the same: one segment input's worth plus lq_segin. Every segment's eight
* taps and its output, and the four timed replica clocks, carry one TDC sampler each: a real one
* on the 32 nodes that the TDC samples, an off-state copy (lqt_dummy) on the others.
* TDC taps: the eight taps and the output of segments 1 to 3 (q9, q18 and q27 are m1, m2 and
* m3), then the first five taps of segment 4. An output tap halves each segment boundary's
* four-stage gap, and segment 4's last taps lie beyond the longest period at every corner.
* The load dummies are defined here, after the core: they are loads, not blocks of their own.
.subckt lq_core ck_pad rst_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 fs0 fs1 fs2 fs3 fs4 fs5 tdc_en oe out0 out90 ck_div ld bb_q ref_lost q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 vdd vss
XIN ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss lq_inbuf
XDIV ck_x rst_n ck_div ld strobe vdd vss lq_div8
XRD ck_x rst_n ref_lost vdd vss lq_refdet
XM1 ck_m m1 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss lq_seg
XM2 m1 m2 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss lq_seg
XM3 m2 m3 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss lq_seg
XM4 m3 m4 tp28 tp29 tp30 tp31 tp32 tu1 tu2 tu3 c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ld rst_n vdd vss lq_seg
XS1 ck_s s1 ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 fs0 fs1 fs2 fs3 fs4 fs5 ld rst_n vdd vss lq_seg
XTDC tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 m1 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 m2 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 m3 tp28 tp29 tp30 tp31 tp32 ck_x strobe tdc_en q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 vdd vss lq_tdc
* the taps the TDC leaves out (the fourth segment's last three), the slave's nine and the four
* timed replica clocks carry a sampler's off-state load each, as every sampled tap does
XTDS ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 vdd vss lq_tdcdummy
XTU1 tu1 vdd vss lqt_dummy
XTU2 tu2 vdd vss lqt_dummy
XTU3 tu3 vdd vss lqt_dummy
XTU4 m4 vdd vss lqt_dummy
XTU5 s1 vdd vss lqt_dummy
XTU6 ck_m vdd vss lqt_dummy
XTU7 ck_s vdd vss lqt_dummy
XTU8 ck_pd vdd vss lqt_dummy
XTU9 ck_o vdd vss lqt_dummy
XPD m4 ck_pd ck_div bb_q vdd vss lq_bbpd
XO0 ck_o oe out0 vdd vss lq_obuf
XO90 s1 oe out90 vdd vss lq_obuf
* replica loads
XL1 m1 vdd vss lq_stdin
XL2 m2 vdd vss lq_stdin
XL3 m3 vdd vss lq_stdin
XL4 m4 vdd vss lq_segin
XL5 s1 vdd vss lq_segin
XL6 ck_pd vdd vss lq_stdin
XL7 ck_o vdd vss lq_stdin
* the four timed replica clocks carry a segment output's whole load (one segment input, one
* window input, one standard input): with only one segment input's worth, ck_m and ck_s rose in
* 3.7 ps against a segment output's 12 ps and the first master segment and the slave ran 3.5 ps
* faster than segments 2 to 4 (review R1); with these loads they still ran 1.8 to 2.1 ps fast,
* as the input buffer's final stages gave a sharper edge than a segment's output stage (7.0 ps
* against 13.0 ps): the final stages now have 2 fins (design note 108)
XL8 ck_m vdd vss lq_segin
XL9 ck_s vdd vss lq_segin
XL10 ck_pd vdd vss lq_segin
XL11 ck_o vdd vss lq_segin
Cm1 m1 0 {cwire}
Cm2 m2 0 {cwire}
Cm3 m3 0 {cwire}
Cm4 m4 0 {cwire}
Cs1 s1 0 {cwire}
Cckm ck_m 0 {cwire}
Cckpd ck_pd 0 {cwire}
Ccks ck_s 0 {cwire}
Ccko ck_o 0 {cwire}
Cckx ck_x 0 {cwire}
Cstr strobe 0 {cwire}
.ends lq_core

* ---- load dummies of the core
.subckt lq_segin in vdd vss
* the input load of one segment (its standard inverter and its window gate's in input),
* hung on the outputs that drive no next segment, so that all five segments and the four
* timed replica clocks see equal loads
Np1 y1 in vdd vdd pmos_rvt l=20n nfin=2
Nn1 y1 in vss vss nmos_rvt l=20n nfin=2
Np2 y2 in vdd vdd pmos_rvt l=20n nfin=2
Nn2 y2 in vss vss nmos_rvt l=20n nfin=2
Cy1 y1 0 {cwire}
Cy2 y2 0 {cwire}
.ends

.subckt lq_stdin in vdd vss
* one standard input (two-fin inverter): the replica load of a segment output that drives no
* output buffer or phase detector
Np1 y1 in vdd vdd pmos_rvt l=20n nfin=2
Nn1 y1 in vss vss nmos_rvt l=20n nfin=2
Cy1 y1 0 {cwire}
.ends

.subckt lqt_dummy t vdd vss
* a tap's sampler while en is low: the clocked inverter's tap devices, the NMOS one's drain held
* low through its open clocked device, the PMOS one's on a floating node
Ntp x1 t vdd vdd pmos_rvt l=20n nfin=1
Ntn vss t vss vss nmos_rvt l=20n nfin=1
Cx1 x1 0 {cwire}
.ends

.subckt lq_tdcdummy t1 t2 t3 t4 t5 t6 t7 t8 vdd vss
* the slave segment's eight taps, loaded as the master's are while the TDC is off
XD1 t1 vdd vss lqt_dummy
XD2 t2 vdd vss lqt_dummy
XD3 t3 vdd vss lqt_dummy
XD4 t4 vdd vss lqt_dummy
XD5 t5 vdd vss lqt_dummy
XD6 t6 vdd vss lqt_dummy
XD7 t7 vdd vss lqt_dummy
XD8 t8 vdd vss lqt_dummy
.ends
