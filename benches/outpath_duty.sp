* outpath_duty: duty cycle of out0 and out90 through the output path, 4.4 GHz, at the corner
* lq_core as transistors, so that every block sees its loads in place: ck_pad from a 50 % pulse
* with 15 ps edges through 50 ohm, lq_inbuf, ck_s through the slave segment and lq_obuf to
* out90, ck_o through lq_obuf to out0, each output into 10 fF. No mismatch. The bus is held at
* the corner's lock-like code, where the segment is near T/4 (C1 f22 at tt, C0 f28 at ss, C2
* f27 at ff, told apart by the supply; --param ccode=.. fcode=.. overrides), tdc_en = 0, oe = 1,
* rst_n released at 100 ps, so the latches preset and then load the held code in the first ld
* phase.
* Printed, from the six periods after 1.6 ns (% of the period at mid-supply, and ps):
*   duty_out0_pct, duty_out90_pct = mean high time / mean period of each output
*   duty_err_pct  = the larger of |duty - 50| over the two outputs
*   duty_ck_s_pct, duty_s1_pct = the slave's input and output, to place the error
*   d_s1_rise_ps, d_s1_fall_ps = the slave's rise and fall delays (ck_s to s1)
.param fin=4.4e9
.param ccode={vdd < 0.68 ? 0 : (vdd > 0.72 ? 2 : 1)}
.param fcode={vdd < 0.68 ? 28 : (vdd > 0.72 ? 27 : 22)}
.param per={1/fin}
.param b0={ccode>0 ? vdd : 0} b1={ccode>1 ? vdd : 0} b2={ccode>2 ? vdd : 0} b3={ccode>3 ? vdd : 0}
.param b4={ccode>4 ? vdd : 0} b5={ccode>5 ? vdd : 0} b6={ccode>6 ? vdd : 0}
.param g0={(floor(fcode/1)-2*floor(fcode/2))*vdd} g1={(floor(fcode/2)-2*floor(fcode/4))*vdd}
.param g2={(floor(fcode/4)-2*floor(fcode/8))*vdd} g3={(floor(fcode/8)-2*floor(fcode/16))*vdd}
.param g4={(floor(fcode/16)-2*floor(fcode/32))*vdd} g5={(floor(fcode/32)-2*floor(fcode/64))*vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck src 0 pulse(0 {vdd} {0.25*per} 15p 15p {0.5*per-15p} {per})
Rsrc src ck_pad {50*rmul}
Cpad ck_pad 0 {cwire}
Vrst rst_n 0 pwl(0 0 90p 0 100p {vdd})
Vc0 c0 0 {b0}
Vc1 c1 0 {b1}
Vc2 c2 0 {b2}
Vc3 c3 0 {b3}
Vc4 c4 0 {b4}
Vc5 c5 0 {b5}
Vc6 c6 0 {b6}
Vc7 c7 0 0
Vf0 f0 0 {g0}
Vf1 f1 0 {g1}
Vf2 f2 0 {g2}
Vf3 f3 0 {g3}
Vf4 f4 0 {g4}
Vf5 f5 0 {g5}
Vtdc tdc_en 0 0
Voe oe 0 {vdd}
* the slave's own bus (cs, fs) on the masters' nets: one held code for all five segments
Xcore ck_pad rst_n c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5
+ c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 tdc_en oe out0 out90 ck_div ld bb_q ref_lost
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26
+ q27 q28 q29 q30 q31 q32 vdd vss lq_core
Cl0 out0 0 {10f*cmul}
Cl90 out90 0 {10f*cmul}
* bench constant for the control block (no circuit reads it)
Vper kper 0 {per}
.tran 1p 3.4n 0 1p uic
.options method=trap klu
.control
run
let vh = v(vdd)[length(v(vdd))-1]/2
let pr = v(kper)[0]
let ts = 1.6e-9
* mean high time and period of one node over six periods from ts
let n = 6
let hi = vector(4)
let pe = vector(4)
let k = 0
foreach node out0 out90 xcore.ck_s xcore.s1
  meas tran ta when v($node)=$&vh rise=1 td=$&ts
  let tr = ta
  let hs = 0
  let i = 0
  repeat 6
    meas tran tf when v($node)=$&vh fall=1 td=$&tr
    meas tran tn when v($node)=$&vh rise=1 td=$&tf
    let hs = hs + (tf - tr)
    let tr = tn
    let i = i + 1
  end
  let hi[k] = hs/n
  let pe[k] = (tr - ta)/n
  let k = k + 1
end
let duty_out0_pct = 100*hi[0]/pe[0]
let duty_out90_pct = 100*hi[1]/pe[1]
let duty_ck_s_pct = 100*hi[2]/pe[2]
let duty_s1_pct = 100*hi[3]/pe[3]
let e0 = abs(duty_out0_pct - 50)
let e90 = abs(duty_out90_pct - 50)
let duty_err_pct = e0 + (e90 gt e0)*(e90 - e0)
* the slave's delays on one edge pair after ts
meas tran tsr when v(xcore.ck_s)=$&vh rise=1 td=$&ts
meas tran tor when v(xcore.s1)=$&vh rise=1 td=$&tsr
meas tran tsf when v(xcore.ck_s)=$&vh fall=1 td=$&tsr
meas tran tof when v(xcore.s1)=$&vh fall=1 td=$&tsf
let d_s1_rise_ps = (tor - tsr)*1e12
let d_s1_fall_ps = (tof - tsf)*1e12
let period_ps = pe[0]*1e12
echo "period_ps = $&period_ps"
echo "duty_out0_pct = $&duty_out0_pct"
echo "duty_out90_pct = $&duty_out90_pct"
echo "duty_err_pct = $&duty_err_pct"
echo "duty_ck_s_pct = $&duty_ck_s_pct"
echo "duty_s1_pct = $&duty_s1_pct"
echo "d_s1_rise_ps = $&d_s1_rise_ps"
echo "d_s1_fall_ps = $&d_s1_fall_ps"
.endc
.end
