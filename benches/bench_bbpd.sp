bench_bbpd: lq_bbpd decisions around lock, flip point (offset) and resolution
* d and ck: ideal 4.4 GHz pulses (15 ps edges, 50 % duty) behind 50 ohm each; d's edges sit dly
* after ck's at the pins (dly > 0: d still low at the ck rise, bb_q must read 0). ck_div: an ideal
* pulse behind 50 ohm whose fall comes divdly (60 ps) after the ck fall that follows the fourth
* sampling ck rise, as lq_div8 makes it in the core (bench_div8 measures 53 ps at tt, 73 ps at
* ss from a ck fall to ck_div); bb_q is read 10 ps before the next ck_div rise, as the logic
* reads it. bb_q loads 0.5 fF (the logic's bridge) plus wire.
* The decision that bb_q carries is the sample at the fourth ck rise; d's delay changes from pre
* to dly in the ck low phase just before it, so pre sets the previous decision (history).
* Prints q_m5 ... q_p5 (bb_q as 0/1 with d shifted by -5, -2, -1, +1, +2, +5 ps, pre = dly),
* flip_after1_ps and flip_after0_ps (the dly at which bb_q flips, by bisection to 0.004 ps, after
* a decision 1 (pre = -8 ps) and after a decision 0 (pre = +8 ps)), offset_ps (their mean),
* hyst_ps (flip_after0 - flip_after1) and resolve_ps (the worst, over the four ends of the two
* last intervals, of the time from the sampling ck rise to the master latch output within 10 %
* of its rail).
* Checks that fail the run: bb_q not at a logic level when read; q_m5 not 1 or q_p5 not 0 (a
* swapped sign); a flip point outside -5 to +5 ps.
.param freq=4.4e9 dly=0 pre=0 divdly=60p
.param tper={1/freq}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck sck 0 pulse(0 {vdd} 100p 15p 15p {tper/2-15p} {tper})
Rck sck ck {50*rmul}
* d: its edges sit pre after ck's up to the ck low phase before the sampling rise that counts,
* dly after from there on (the switch falls while both waves are low)
Vd1 d1 0 pulse(0 {vdd} {100p+pre} 15p 15p {tper/2-15p} {tper})
Vd2 d2 0 pulse(0 {vdd} {100p+dly} 15p 15p {tper/2-15p} {tper})
Bd sd 0 v=v(d1)*(time<{100p+2.75*tper}) + v(d2)*(time>={100p+2.75*tper})
Rd sd d {50*rmul}
Vdiv sdiv 0 pulse({vdd} 0 {100p+3.5*tper+divdly} 15p 15p {4*tper-15p} {8*tper})
Rdiv sdiv ck_div {50*rmul}
Cck ck 0 {cwire}
Cd d 0 {cwire}
Cdiv ck_div 0 {cwire}
Xdut d ck ck_div bb_q vdd vss lq_bbpd
Cq bb_q 0 {0.5f*cmul+cwire}
* rshunt: 1 Tohm from every node to ground (under 1 pA); without it the DC operating point of
* these static latches fails at ff (-40 C, 'timestep too small') for some device sizes
.option rshunt=1e12
.tran 0.1p {200p+7.5*tper} 0 0.25p
.control
set noaskquit
* bookkeeping vectors are made before the first run (constants plot), so every run sees them
let tp = 1/4.4e9
let tread = 0
let tck = 107.5e-12 + 3*tp
let vq = 0
let vdd0 = 0
let hx = 0
let x = 0
let i = 0
let j = 0
let lev = 0
let steps = vector(6)
let steps[0] = -5e-12
let steps[1] = -2e-12
let steps[2] = -1e-12
let steps[3] = 1e-12
let steps[4] = 2e-12
let steps[5] = 5e-12
let qs = vector(6)
let pres = vector(2)
let pres[0] = -8e-12
let pres[1] = 8e-12
let flips = vector(2)
let lo = 0
let hi = 0
let r = 0
let q_m5 = 0
let q_m2 = 0
let q_m1 = 0
let q_p1 = 0
let q_p2 = 0
let q_p5 = 0
let flip_after1_ps = 0
let flip_after0_ps = 0
let offset_ps = 0
let hyst_ps = 0
let resolve_ps = 0
* decision at each fixed step, with the same delay before (steady state)
while i lt 6
  let x = steps[i]
  alterparam dly = $&x
  alterparam pre = $&x
  reset
  run
  let vdd0 = v(vdd)[0]
  let hx = vdd0/2
  meas tran tcd when v(ck_div)=$&hx rise=1 > /dev/null
  let tread = tcd - 10e-12
  meas tran tq find v(bb_q) at=$&tread > /dev/null
  let vq = tq
  if vq gt 0.1*vdd0 and vq lt 0.9*vdd0
    echo "error: bb_q not at a logic level"
  end
  let qs[i] = vq gt vdd0/2
  let i = i + 1
end
let q_m5 = qs[0]
let q_m2 = qs[1]
let q_m1 = qs[2]
let q_p1 = qs[3]
let q_p2 = qs[4]
let q_p5 = qs[5]
if q_m5 ne 1 or q_p5 ne 0
  echo "error: decision sign wrong at +-5 ps"
end
* bisection between -8 ps (expect 1) and +8 ps (expect 0), after a 1 and after a 0
let j = 0
while j lt 2
  let x = pres[j]
  alterparam pre = $&x
  let lo = -8e-12
  let hi = 8e-12
  let i = 0
  while i lt 12
    let x = (lo + hi)/2
    alterparam dly = $&x
    reset
    run
    let vdd0 = v(vdd)[0]
    let hx = vdd0/2
    meas tran tcd when v(ck_div)=$&hx rise=1 > /dev/null
    let tread = tcd - 10e-12
    meas tran tq find v(bb_q) at=$&tread > /dev/null
    let vq = tq
    if vq gt 0.1*vdd0 and vq lt 0.9*vdd0
      echo "error: bb_q not at a logic level"
    end
    if vq gt vdd0/2
      let lo = x
    else
      let hi = x
    end
    let i = i + 1
  end
  let flips[j] = (lo + hi)/2
  * resolution at both ends of the last interval: master output mb within 10 % of its rail
  alterparam dly = $&lo
  reset
  run
  let lev = 0.9*v(vdd)[0]
  meas tran tres when v(xdut.mb)=$&lev rise=1 td=$&tck > /dev/null
  let r = tres - tck
  if r gt resolve_ps
    let resolve_ps = r
  end
  alterparam dly = $&hi
  reset
  run
  let lev = 0.1*v(vdd)[0]
  meas tran tres when v(xdut.mb)=$&lev fall=1 td=$&tck > /dev/null
  let r = tres - tck
  if r gt resolve_ps
    let resolve_ps = r
  end
  let j = j + 1
end
let flip_after1_ps = flips[0]*1e12
let flip_after0_ps = flips[1]*1e12
let offset_ps = (flip_after1_ps + flip_after0_ps)/2
let hyst_ps = flip_after0_ps - flip_after1_ps
let resolve_ps = resolve_ps*1e12
if abs(flip_after1_ps) gt 5 or abs(flip_after0_ps) gt 5
  echo "error: flip point outside -5 to +5 ps"
end
print q_m5 q_m2 q_m1 q_p1 q_p2 q_p5
print flip_after1_ps flip_after0_ps offset_ps hyst_ps resolve_ps
.endc
.end
