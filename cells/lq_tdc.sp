* lq_tdc: flash TDC of Lerka-Quad. Thirty-two samplers on the master line's taps: the eight taps
* and the output of segments 1 to 3 and the first five taps of segment 4 (cells/lq_core.sp), two
* gate stages apart at the measurement code (fine banks cleared), from two stages into the first
* segment on. So the taps start well below the shortest half period at every corner, a long run
* of taps always lies inside the first run, which a slow part would otherwise miss and read 2T,
* and the last taps lie beyond the longest period at ff.
* Each sampler is a clocked inverter onto node x and an output inverter (q = t while open). The
* tap drives two gates only, so an open sampler loads its tap as a shut one does: the first cut's
* transmission-gate samplers hung node x on the tap while open and slowed the very edge they
* measured by about a quarter a stage, so the word read 10 % of T short. A sampler is open while
* ck & strobe & en and closes on the marked ck FALLING edge. lq_div8's strobe rises while ck is
* low and falls after the marked fall, before the next ck rise, so the samplers open once a
* ck_div cycle. x is dynamic while shut, and the logic reads q at the next ck_div rise. While en
* is low (tracking) only the clocked NMOS is on: x is held low whenever its tap is high, so
* neither x nor q moves and no x floats for long. The gate is a subcircuit of its own so that the
* divider's bench loads strobe with it. From the line's input the taps read high for delays below
* the input's high time, low up to one period, high again; the logic takes T as the far end of
* the first low run, whatever the duty. The off-state copies in cells/lq_core.sp (lqt_dummy) load
* every other segment node that carries a tap as a sampler does while en is low.
*
* Devices: 32 x 6 + gate 14 = 206.

.subckt lqt_samp t p pb q vdd vss
* clocked inverter, one fin each, tap devices at the rails
Nta x1 t vdd vdd pmos_rvt l=20n nfin=1
Ntb x pb x1 vdd pmos_rvt l=20n nfin=1
Ntc x p x2 vss nmos_rvt l=20n nfin=1
Ntd x2 t vss vss nmos_rvt l=20n nfin=1
* output inverter: one fin
Nop q x vdd vdd pmos_rvt l=20n nfin=1
Non q x vss vss nmos_rvt l=20n nfin=1
Cx x 0 {cwire}
Cx1 x1 0 {cwire}
Cx2 x2 0 {cwire}
.ends


.subckt lqt_gate ck strobe en p pb vdd vss
* pb = !(ck & strobe & en), the clocked PMOS gates: four fins, it drives 32 gates (about 1.5 fF)
Npa pb ck vdd vdd pmos_rvt l=20n nfin=4
Npb pb strobe vdd vdd pmos_rvt l=20n nfin=4
Npc pb en vdd vdd pmos_rvt l=20n nfin=4
Nna pb ck x1 vss nmos_rvt l=20n nfin=4
Nnb x1 strobe x2 vss nmos_rvt l=20n nfin=4
Nnc x2 en vss vss nmos_rvt l=20n nfin=4
* p = ck & strobe | !en = !(en & !(ck & strobe)), the clocked NMOS gates: two NANDs, so p falls
* two gates after the marked ck fall, as pb rises one gate after it
Nsa s ck vdd vdd pmos_rvt l=20n nfin=2
Nsb s strobe vdd vdd pmos_rvt l=20n nfin=2
Nsc s ck y1 vss nmos_rvt l=20n nfin=2
Nsd y1 strobe vss vss nmos_rvt l=20n nfin=2
Npe p en vdd vdd pmos_rvt l=20n nfin=4
Npf p s vdd vdd pmos_rvt l=20n nfin=4
Nne p en y2 vss nmos_rvt l=20n nfin=4
Nnf y2 s vss vss nmos_rvt l=20n nfin=4
Cx1 x1 0 {cwire}
Cx2 x2 0 {cwire}
Cs s 0 {cwire}
Cy1 y1 0 {cwire}
Cy2 y2 0 {cwire}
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
