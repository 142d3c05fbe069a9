bench_div8: lq_div8 divide ratio, ck_div duty, strobe position, reset, starts from random states
* ck: an ideal pulse (15 ps edges, 50 % duty) behind 50 ohm, at 4.4 GHz and at 3.6 GHz (both runs
* at every corner). rst_n: an ideal level behind 50 ohm, low for the first 0.6 ns with ck running.
* Loads: ck_div 0.5 fF (the logic's bridge) + one standard input + an nfin=3 inverter standing for
* lq_bbpd's ck_div input (a 1-fin inverter and four 1-fin gates: 6 fins of gate) + wire; ld five
* NAND inputs of nfin=1 (a 1-fin inverter, m=5) + 5 wires; strobe the TDC's own sampling gate
* (lqt_gate of cells/lq_tdc.sp, en high, on ck) + wire, its p and pb each loaded with 32 one-fin
* gates (the samplers' transmission gates) + 4 wires.
* Per frequency (suffix _4g4, _3g6), on ck_div's 2nd and 3rd cycles after reset:
*   ratio (ck rises counted between two ck_div rises), duty_pct of ck_div,
*   strobe_falls (ck falls inside the strobe window, per cycle), strobe_index (which ck fall
*   after the ck_div rise the strobe marks; 2 is the middle of the high phase), strobe_pos (its
*   place in the high phase, 0.5 = middle), strobe_setup_ps / strobe_hold_ps (strobe rise to that
*   ck fall, ck fall to strobe fall), ld_lead_ps (ld fall before ck_div rise), ld_overlap_ps (ld
*   rise before ck_div fall), strobe_open_ps (strobe rise to the ck rise before the marked fall,
*   so the gate p opens with ck), strobe_clear_ps (strobe down to 10 % of vdd, to the ck rise
*   after the marked fall), p_pulses (p rises per ck_div cycle), p_close_ps (marked ck fall to
*   p fall), p_reopen (the most p reaches from a quarter period before to a quarter period
*   after the ck rise that follows the marked fall, as a fraction of vdd), rst_ck_div / rst_ld (levels as fractions of vdd during reset),
*   first_rise_falls (ck falls from reset release to the first ck_div rise), div_delay_ps (from
*   the ck fall that moves ck_div to the ck_div rise, both at 50 %).
* Starts at 4.4 GHz from each of the 8 states outside the count (Q0..Q3 0100 0010 1010 0101 1001
* 1101 1011 0110), set by .ic on every latch node; after 6 ck periods two ck_div cycles must
* each count 8 ck rises with 4 high: bad_starts counts the starts that fail (0 = none). With the
* plain ring (Q0' = NOT Q3, a deliberate test bug in a copy) all 8 fail: the check can fail.
* Self-check: the counting code first runs on ideal reference waves with known answers (a
* divide-by-6 with 50 % duty; a window holding exactly one fall; the peak of that window over
* a span that holds it, and over one that does not); a miss fails the run. A figure whose
* measure finds no crossing prints an error line, which fails the run.
.param freq=4.4e9 rstt=0.6n
.param q0=0 q1=0 q2=0 q3=0 rstv=0
.param tper={1/freq}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck sck 0 pulse(0 {vdd} 50p 15p 15p {tper/2-15p} {tper})
Rck sck ck {50*rmul}
Vrst srst 0 pwl(0 {rstv} {rstt} {rstv} {rstt+10p} {vdd})
Rrst srst rst_n {50*rmul}
Cck ck 0 {cwire}
Crst rst_n 0 {cwire}
Xdut ck rst_n ck_div ld strobe vdd vss lq_div8
* loads
Cdv ck_div 0 {0.5f*cmul+cwire}
Nld1 ld1 ck_div vss vss nmos_rvt l=20n nfin=2
Nld2 ld1 ck_div vdd vdd pmos_rvt l=20n nfin=2
Nld3 ld2 ck_div vss vss nmos_rvt l=20n nfin=3
Nld4 ld2 ck_div vdd vdd pmos_rvt l=20n nfin=3
Nll1 ll ld vss vss nmos_rvt l=20n nfin=1 m=5
Nll2 ll ld vdd vdd pmos_rvt l=20n nfin=1 m=5
Cld ld 0 {5*cwire}
Xsg ck strobe vdd p pb vdd vss lqt_gate
Nlp1 vss p vss vss nmos_rvt l=20n nfin=1 m=32
Nlp2 vdd pb vdd vdd pmos_rvt l=20n nfin=1 m=32
Cst strobe 0 {cwire}
Clp p 0 {cwire*4}
Clpb pb 0 {cwire*4}
Cl1 ld1 0 {cwire}
Cl2 ld2 0 {cwire}
Cll ll 0 {cwire}
* ideal reference waves for the self-check (bench parts only): a divide-by-6 of ck, and a window
* from a ck rise to the next
Vrd rd 0 pulse(0 {vdd} {50p+7.5p+3*tper} 5p 5p {3*tper-5p} {6*tper})
Vrw rw 0 pulse(0 {vdd} {50p+7.5p+2*tper} 5p 5p {tper-5p} {100*tper})
Rrd rd 0 1k
Rrw rw 0 1k
* initial state (every run starts from it with uic; the frequency runs hold rst_n low at first,
* the starts from other states do not): masters and slaves agree, so the counter starts in that
* state whichever latch is open (ck starts low: slaves). uic because the DC operating point of
* these latches fails at ff (-40 C) even with rshunt
.ic v(xdut.s0)={q0*vdd} v(xdut.x0)={(1-q0)*vdd} v(xdut.sf0)={q0*vdd}
.ic v(xdut.s1)={q1*vdd} v(xdut.x1)={(1-q1)*vdd} v(xdut.sf1)={q1*vdd}
.ic v(xdut.s2)={q2*vdd} v(xdut.x2)={(1-q2)*vdd} v(xdut.sf2)={q2*vdd}
.ic v(xdut.s3)={q3*vdd} v(ld)={(1-q3)*vdd} v(xdut.sf3)={q3*vdd}
.ic v(xdut.m0)={(1-q0)*vdd} v(xdut.mb0)={q0*vdd} v(xdut.mf0)={(1-q0)*vdd}
.ic v(xdut.m1)={(1-q1)*vdd} v(xdut.mb1)={q1*vdd} v(xdut.mf1)={(1-q1)*vdd}
.ic v(xdut.m2)={(1-q2)*vdd} v(xdut.mb2)={q2*vdd} v(xdut.mf2)={(1-q2)*vdd}
.ic v(xdut.m3)={(1-q3)*vdd} v(xdut.mb3)={q3*vdd} v(xdut.mf3)={(1-q3)*vdd}
.ic v(xdut.p1)={vdd} v(xdut.p2)=0 v(xdut.p3)={vdd}
* rshunt: 1 Tohm from every node to ground (under 1 pA), for the DC operating point at ff
.option rshunt=1e12
.control
set noaskquit
* bookkeeping vectors live in the constants plot, made before the first run
let vdd0 = 0
let hv = 0
let tp = 0
let n = 0
let x = 0
let k = 0
let i = 0
let t1 = 0
let t2 = 0
let t3 = 0
let tw1 = 0
let tw2 = 0
let tfs = 0
let t0 = 0
let nbad = 0
let ok = 0
let fr = vector(2)
let figs = vector(28)
let gate = vector(10)
let tcr = 0
let tcn = 0
let tsl = 0
let tpf = 0
let tpl = 0
let pk = 0
let chk_peak_in = 0
let chk_peak_out = 0
let bad_starts = 0
let chk_ratio6 = 0
let chk_duty6 = 0
let chk_window_falls = 0
* bits of the 8 starting states (Q0..Q3)
compose sq0 values 0 0 1 0 1 1 1 0
compose sq1 values 1 0 0 1 0 1 0 1
compose sq2 values 0 1 1 0 0 0 1 1
compose sq3 values 0 0 0 1 1 1 1 0
* the counting code: rises (or falls) of v(ck) between t1 and t2, from the 0/1 form of the wave
* ---- self-check and the two frequencies
let fr[0] = 4.4e9
let fr[1] = 3.6e9
let i = 0
while i lt 2
  let x = fr[i]
  alterparam freq = $&x
  let x = 0
  alterparam rstv = $&x
  reset
  let tp = 1/fr[i]
  let x = 0.6e-9 + 31/fr[i]
  tran 0.1p $&x 0 0.5p uic
  let vdd0 = v(vdd)[0]
  let hv = vdd0/2
  let n = length(time)
  let tm = time[1,n-1]
  let dg = v(ck) gt hv
  let dd = dg[1,n-1] - dg[0,n-2]
  let ckr = dd gt 0
  let ckf = dd lt 0
  if i eq 0
    meas tran t1 when v(rd)=$&hv rise=1 > /dev/null
    meas tran t2 when v(rd)=$&hv rise=2 > /dev/null
    meas tran t3 when v(rd)=$&hv fall=1 td=$&t1 > /dev/null
    let chk_ratio6 = floor(mean(ckr*(tm gt t1)*(tm lt t2))*(n-1) + 0.5)
    let chk_duty6 = 100*(t3 - t1)/(t2 - t1)
    meas tran tw1 when v(rw)=$&hv rise=1 > /dev/null
    meas tran tw2 when v(rw)=$&hv fall=1 > /dev/null
    let chk_window_falls = floor(mean(ckf*(tm gt tw1)*(tm lt tw2))*(n-1) + 0.5)
    let x = tw1 - tp/2
    let t0 = tw2 + tp/2
    meas tran chk_peak_in max v(rw) from=$&x to=$&t0 > /dev/null
    let x = tw2 + 20e-12
    let t0 = tw2 + 2*tp
    meas tran chk_peak_out max v(rw) from=$&x to=$&t0 > /dev/null
    let chk_peak_in = chk_peak_in/vdd0
    let chk_peak_out = chk_peak_out/vdd0
    if chk_ratio6 ne 6 or abs(chk_duty6 - 50) gt 0.05 or chk_window_falls ne 1 or chk_peak_in lt 0.99 or chk_peak_out gt 0.01
      echo "error: bench self-check failed"
    end
  end
  * levels during reset (ck running), 0.1 ns before release
  let x = 0.5e-9
  meas tran vr1 find v(ck_div) at=$&x > /dev/null
  meas tran vr2 find v(ld) at=$&x > /dev/null
  let figs[13*i+0] = vr1/vdd0
  let figs[13*i+1] = vr2/vdd0
  * ck falls from release to the first ck_div rise
  meas tran t1 when v(ck_div)=$&hv rise=1 td=0.6n > /dev/null
  let x = 0.6e-9
  let figs[13*i+2] = floor(mean(ckf*(tm gt x)*(tm lt t1))*(n-1) + 0.5)
  * 2nd and 3rd ck_div cycles after release
  meas tran t1 when v(ck_div)=$&hv rise=2 td=0.6n > /dev/null
  meas tran t2 when v(ck_div)=$&hv rise=3 td=0.6n > /dev/null
  meas tran t3 when v(ck_div)=$&hv rise=4 td=0.6n > /dev/null
  meas tran tf1 when v(ck_div)=$&hv fall=1 td=$&t1 > /dev/null
  meas tran tf2 when v(ck_div)=$&hv fall=1 td=$&t2 > /dev/null
  let r1 = floor(mean(ckr*(tm gt t1)*(tm lt t2))*(n-1) + 0.5)
  let r2 = floor(mean(ckr*(tm gt t2)*(tm lt t3))*(n-1) + 0.5)
  let figs[13*i+3] = r1
  if r2 ne r1
    let figs[13*i+3] = 0
  end
  let figs[13*i+4] = 100*((tf1 - t1) + (tf2 - t2))/(t3 - t1)
  * strobe window after the 2nd ck_div rise
  meas tran tw1 when v(strobe)=$&hv rise=1 td=$&t1 > /dev/null
  meas tran tw2 when v(strobe)=$&hv fall=1 td=$&tw1 > /dev/null
  let figs[13*i+5] = floor(mean(ckf*(tm gt tw1)*(tm lt tw2))*(n-1) + 0.5)
  meas tran tfs when v(ck)=$&hv fall=1 td=$&tw1 > /dev/null
  let figs[13*i+6] = floor(mean(ckf*(tm gt t1)*(tm lt tfs + tp/4))*(n-1) + 0.5)
  let figs[13*i+7] = (tfs - t1)/(tf1 - t1)
  let figs[13*i+8] = (tfs - tw1)*1e12
  let figs[13*i+9] = (tw2 - tfs)*1e12
  * the gate against the marked fall: the strobe must be up before the ck rise that opens p, and
  * down before the ck rise after the marked fall; p must pulse once a ck_div cycle. Sentinels
  * catch a measure that finds no crossing (a failed meas keeps the old value).
  let tcr = -1
  let x = tfs - tp
  meas tran tcr when v(ck)=$&hv rise=1 td=$&x > /dev/null
  let tcn = -1
  meas tran tcn when v(ck)=$&hv rise=1 td=$&tfs > /dev/null
  let tsl = -1
  let x = 0.1*vdd0
  meas tran tsl when v(strobe)=$&x fall=1 td=$&tw1 > /dev/null
  let tpf = -1
  meas tran tpf when v(p)=$&hv fall=1 td=$&tfs > /dev/null
  let tpl = -1
  meas tran tpl when v(p)=$&x fall=1 td=$&tfs > /dev/null
  if tcr lt 0 or tcn lt 0 or tsl lt 0 or tpf lt 0 or tpl lt 0
    echo "error: a gate measure found no crossing"
  end
  * the peak from a quarter period before the next ck rise (p is long down by then)
  let pk = -1
  let t0 = tcn - tp/4
  if t0 lt tpl
    let t0 = tpl
  end
  let x = tcn + tp/4
  meas tran pk max v(p) from=$&t0 to=$&x > /dev/null
  if pk lt 0
    echo "error: no peak of p after its close"
  end
  let dgp = v(p) gt hv
  let ddp = dgp[1,n-1] - dgp[0,n-2]
  let gate[5*i+0] = (tcr - tw1)*1e12
  let gate[5*i+1] = (tcn - tsl)*1e12
  let gate[5*i+2] = floor(mean((ddp gt 0)*(tm gt t1)*(tm lt t2))*(n-1) + 0.5)
  let gate[5*i+3] = (tpf - tfs)*1e12
  let gate[5*i+4] = pk/vdd0
  * ld against ck_div
  let t0 = t2 - tp
  meas tran tl1 when v(ld)=$&hv fall=1 td=$&tf1 > /dev/null
  meas tran tl2 when v(ld)=$&hv rise=1 td=$&t2 > /dev/null
  let figs[13*i+10] = (t2 - tl1)*1e12
  let figs[13*i+11] = (tf2 - tl2)*1e12
  meas tran tcf when v(ck)=$&hv fall=1 td=$&t0 > /dev/null
  let figs[26+i] = (t2 - tcf)*1e12
  let i = i + 1
end
* ---- random starts at 4.4 GHz: uic with the .ic states, rst_n high from the start
let x = 4.4e9
alterparam freq = $&x
let tp = 1/4.4e9
let k = 0
while k lt 8
  let x = sq0[k]
  alterparam q0 = $&x
  let x = sq1[k]
  alterparam q1 = $&x
  let x = sq2[k]
  alterparam q2 = $&x
  let x = sq3[k]
  alterparam q3 = $&x
  let x = 1
  alterparam rstv = $&x
  reset
  let x = 30*tp
  tran 0.2p $&x 0 1p uic
  let vdd0 = v(vdd)[0]
  let hv = vdd0/2
  let n = length(time)
  let tm = time[1,n-1]
  let dg = v(ck) gt hv
  let dd = dg[1,n-1] - dg[0,n-2]
  let ckr = dd gt 0
  let x = 6*tp
  meas tran t1 when v(ck_div)=$&hv rise=1 td=$&x > /dev/null
  meas tran t2 when v(ck_div)=$&hv rise=2 td=$&x > /dev/null
  meas tran t3 when v(ck_div)=$&hv rise=3 td=$&x > /dev/null
  meas tran tf1 when v(ck_div)=$&hv fall=1 td=$&t1 > /dev/null
  meas tran tf2 when v(ck_div)=$&hv fall=1 td=$&t2 > /dev/null
  let ok = 1
  if floor(mean(ckr*(tm gt t1)*(tm lt t2))*(n-1) + 0.5) ne 8
    let ok = 0
  end
  if floor(mean(ckr*(tm gt t2)*(tm lt t3))*(n-1) + 0.5) ne 8
    let ok = 0
  end
  if floor(mean(ckr*(tm gt t1)*(tm lt tf1))*(n-1) + 0.5) ne 4 or floor(mean(ckr*(tm gt t2)*(tm lt tf2))*(n-1) + 0.5) ne 4
    let ok = 0
  end
  if ok eq 0
    let nbad = nbad + 1
  end
  let k = k + 1
end
let bad_starts = nbad
let ratio_4g4 = figs[3]
let duty_pct_4g4 = figs[4]
let strobe_falls_4g4 = figs[5]
let strobe_index_4g4 = figs[6]
let strobe_pos_4g4 = figs[7]
let strobe_setup_ps_4g4 = figs[8]
let strobe_hold_ps_4g4 = figs[9]
let ld_lead_ps_4g4 = figs[10]
let ld_overlap_ps_4g4 = figs[11]
let rst_ck_div_4g4 = figs[0]
let rst_ld_4g4 = figs[1]
let first_rise_falls_4g4 = figs[2]
let ratio_3g6 = figs[16]
let duty_pct_3g6 = figs[17]
let strobe_falls_3g6 = figs[18]
let strobe_index_3g6 = figs[19]
let strobe_pos_3g6 = figs[20]
let strobe_setup_ps_3g6 = figs[21]
let strobe_hold_ps_3g6 = figs[22]
let ld_lead_ps_3g6 = figs[23]
let ld_overlap_ps_3g6 = figs[24]
let rst_ck_div_3g6 = figs[13]
let rst_ld_3g6 = figs[14]
let first_rise_falls_3g6 = figs[15]
let div_delay_ps_4g4 = figs[26]
let strobe_open_ps_4g4 = gate[0]
let strobe_clear_ps_4g4 = gate[1]
let p_pulses_4g4 = gate[2]
let p_close_ps_4g4 = gate[3]
let p_reopen_4g4 = gate[4]
let strobe_open_ps_3g6 = gate[5]
let strobe_clear_ps_3g6 = gate[6]
let p_pulses_3g6 = gate[7]
let p_close_ps_3g6 = gate[8]
let p_reopen_3g6 = gate[9]
let div_delay_ps_3g6 = figs[27]
print chk_ratio6 chk_duty6 chk_window_falls chk_peak_in chk_peak_out
print div_delay_ps_4g4 div_delay_ps_3g6
print ratio_4g4 duty_pct_4g4 strobe_falls_4g4 strobe_index_4g4 strobe_pos_4g4
print strobe_setup_ps_4g4 strobe_hold_ps_4g4 ld_lead_ps_4g4 ld_overlap_ps_4g4
print strobe_open_ps_4g4 strobe_clear_ps_4g4 p_pulses_4g4 p_close_ps_4g4 p_reopen_4g4
print rst_ck_div_4g4 rst_ld_4g4 first_rise_falls_4g4
print ratio_3g6 duty_pct_3g6 strobe_falls_3g6 strobe_index_3g6 strobe_pos_3g6
print strobe_setup_ps_3g6 strobe_hold_ps_3g6 ld_lead_ps_3g6 ld_overlap_ps_3g6
print strobe_open_ps_3g6 strobe_clear_ps_3g6 p_pulses_3g6 p_close_ps_3g6 p_reopen_3g6
print rst_ck_div_3g6 rst_ld_3g6 first_rise_falls_3g6
print bad_starts
.endc
.end
