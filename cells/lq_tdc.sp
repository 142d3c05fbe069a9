* lq_tdc: flash TDC of Lerka-Quad. Thirty-two samplers on the master line's taps, eight a
* segment, two gate stages apart, from two stages into the first segment to the last: so the
* taps start well below the shortest half period at every corner, and a long run of taps
* always lies inside the first run, which a slow part would otherwise miss and read 2T.
* Each sampler is a static latch: a one-fin transmission gate from the tap to node x, an inverter
* and a weak keeper (node q). It is transparent while p = ck & strobe & en and closes on the
* marked ck FALLING edge. lq_div8's strobe rises while ck is low and falls after the marked fall,
* before the next ck rise, so p opens once a ck_div cycle. The gate is a subcircuit of its own so
* that the divider's bench loads strobe with it. From the line's input the taps read high for
* delays below the input's high time, low up to one period, high again; the logic takes T as the
* far end of the first low run, whatever the duty. q = x (true polarity, no inversion), held until
* the next marked edge; the logic reads it at the next ck_div rise. While en is low (tracking) the
* gates are off and each tap sees only a transmission gate's off diffusion, which the slave's
* dummy samplers in cells/lq_core.sp copy.
*
* Devices: 32 x 6 + gate 6 + driver 2 = 200.

.subckt lqt_samp t p pb q vdd vss
* transmission gate, one fin each: the least load on the tap
Ntn t p q vss nmos_rvt l=20n nfin=1
Ntp t pb q vdd pmos_rvt l=20n nfin=1
* inverter and keeper: one fin; the keeper's 60 nm gates let the tap overwrite it
Nip qb q vdd vdd pmos_rvt l=20n nfin=1
Nin qb q vss vss nmos_rvt l=20n nfin=1
Nkp q qb vdd vdd pmos_rvt l=60n nfin=1
Nkn q qb vss vss nmos_rvt l=60n nfin=1
Cqb qb 0 {cwire}
.ends


.subckt lqt_gate ck strobe en p pb vdd vss
* pb = !(ck & strobe & en): four fins, it drives 32 PMOS gates (about 1.5 fF)
Npa pb ck vdd vdd pmos_rvt l=20n nfin=4
Npb pb strobe vdd vdd pmos_rvt l=20n nfin=4
Npc pb en vdd vdd pmos_rvt l=20n nfin=4
Nna pb ck x1 vss nmos_rvt l=20n nfin=4
Nnb x1 strobe x2 vss nmos_rvt l=20n nfin=4
Nnc x2 en vss vss nmos_rvt l=20n nfin=4
* p drives 32 NMOS gates: four fins
Nip p pb vdd vdd pmos_rvt l=20n nfin=4
Nin p pb vss vss nmos_rvt l=20n nfin=4
Cx1 x1 0 {cwire}
Cx2 x2 0 {cwire}
.ends


.subckt lq_tdc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 ck strobe en q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 vdd vss
Xgate ck strobe en p pb vdd vss lqt_gate
Cp p 0 {cwire*4}
Cpb pb 0 {cwire*4}
XS1 t1 p pb q1 vdd vss lqt_samp
XS2 t2 p pb q2 vdd vss lqt_samp
XS3 t3 p pb q3 vdd vss lqt_samp
XS4 t4 p pb q4 vdd vss lqt_samp
XS5 t5 p pb q5 vdd vss lqt_samp
XS6 t6 p pb q6 vdd vss lqt_samp
XS7 t7 p pb q7 vdd vss lqt_samp
XS8 t8 p pb q8 vdd vss lqt_samp
XS9 t9 p pb q9 vdd vss lqt_samp
XS10 t10 p pb q10 vdd vss lqt_samp
XS11 t11 p pb q11 vdd vss lqt_samp
XS12 t12 p pb q12 vdd vss lqt_samp
XS13 t13 p pb q13 vdd vss lqt_samp
XS14 t14 p pb q14 vdd vss lqt_samp
XS15 t15 p pb q15 vdd vss lqt_samp
XS16 t16 p pb q16 vdd vss lqt_samp
XS17 t17 p pb q17 vdd vss lqt_samp
XS18 t18 p pb q18 vdd vss lqt_samp
XS19 t19 p pb q19 vdd vss lqt_samp
XS20 t20 p pb q20 vdd vss lqt_samp
XS21 t21 p pb q21 vdd vss lqt_samp
XS22 t22 p pb q22 vdd vss lqt_samp
XS23 t23 p pb q23 vdd vss lqt_samp
XS24 t24 p pb q24 vdd vss lqt_samp
XS25 t25 p pb q25 vdd vss lqt_samp
XS26 t26 p pb q26 vdd vss lqt_samp
XS27 t27 p pb q27 vdd vss lqt_samp
XS28 t28 p pb q28 vdd vss lqt_samp
XS29 t29 p pb q29 vdd vss lqt_samp
XS30 t30 p pb q30 vdd vss lqt_samp
XS31 t31 p pb q31 vdd vss lqt_samp
XS32 t32 p pb q32 vdd vss lqt_samp
.ends
