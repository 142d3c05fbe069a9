bench_obuf: lq_obuf edges into 10 fF, in-to-out delay, duty, and out while oe toggles
* in: an ideal 4 GHz pulse (15 ps edges, 50 % duty) behind 50 ohm; oe: an ideal pulse (5 ps edges,
* as the logic's bridge) behind 50 ohm; out loads 10 fF (the specification's load, not scaled).
* Run 1, oe held high: prints rise_ps, fall_ps (20-80 %), rise1090_ps, fall1090_ps (10-90 %),
* tpd_rise_ps and tpd_fall_ps (in 50 % to out 50 %) and duty_err_pct (out duty - 50, in %).
* Run 2, oe toggles 32 times, high for 2 periods + T/64 in every 4 periods + T/32, so its rise
* and its fall each step through 32 phases of in (T/32 = 7.8 ps apart); prints pulses (out
* pulses), min_high_ps (least out high time at 50 %) and runts (pulses that cross 10 % but not
* 90 % of the supply).
* Run 3, the same with both oe edges stepping by 1.25 ps from 2 to 41 ps after an in fall (at
* the pins), across the instant where the first latch closes (its gate c rises 17 ps after the
* in fall at ff, 23 ps at tt, 31 ps at ss): prints fine_pulses, fine_min_high_ps, fine_runts.
* Self-check: the pulse code first runs on ideal reference waves with known answers (least high
* 60 ps in either order, one runt in one of them; a delay of 7 ps); a miss fails the run.
.param freq=4e9 oetd=0 oepw=1u oeper=2u oev1=0 oev2=1
.param tper={1/freq}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin sin 0 pulse(0 {vdd} 100p 15p 15p {tper/2-15p} {tper})
Rin sin in {50*rmul}
Voe soe 0 pulse({oev1*vdd} {oev2*vdd} {oetd} 5p 5p {oepw} {oeper})
Roe soe oe {50*rmul}
Cin in 0 {cwire}
Coe oe 0 {cwire}
Xdut in oe out vdd vss lq_obuf
Cl out 0 10f
* ideal reference waves for the self-check (bench parts only)
Vra ra 0 pwl(0 0 100p 0 110p {vdd} 200p {vdd} 210p 0 300p 0 305p {0.4*vdd} 310p 0 400p 0 410p {vdd} 460p {vdd} 470p 0)
Vrb rb 0 pwl(0 0 100p 0 110p {vdd} 160p {vdd} 170p 0 300p 0 310p {vdd} 400p {vdd} 410p 0)
Vrc rc 0 pwl(0 0 107p 0 117p {vdd} 207p {vdd} 217p 0)
Rra ra 0 1k
Rrb rb 0 1k
Rrc rc 0 1k
.control
set noaskquit
let tp = 250e-12
let vdd0 = 0
let lev = 0
let k = 0
let n = 0
let npul = vector(3)
let nrun = vector(3)
let minh = vector(3)
let j = 0
let rise_ps = 0
let fall_ps = 0
let rise1090_ps = 0
let fall1090_ps = 0
let tpd_rise_ps = 0
let tpd_fall_ps = 0
let duty_err_pct = 0
let chk_tpd = 0
let pulses = 0
let runts = 0
let min_high_ps = 0
let fine_pulses = 0
let fine_runts = 0
let fine_min_high_ps = 0
let meta_rise_phase_ps = 0
let meta_fall_phase_ps = 0
let meta_rise_resolve_ps = 0
let meta_fall_resolve_ps = 0
let meta_min_high_ps = 1
let meta_runts = 0
let ph = vector(2)
let rs = vector(2)
let cs = 0
let lo = 0
let hi = 0
let d0 = 0
let d1 = 0
let dq = 0
let tfall = 0
let tread = 0
let tl = 0
let b = 0
let hv = 0
let v10 = 0
let v20 = 0
let v80 = 0
let v90 = 0
let n10 = 0
let tst = 0
let x = 0
let chk_minh_a = 0
let chk_minh_b = 0
let chk_runts_a = 0
let chk_runts_b = 0
* ---- run 1: oe held high
tran 0.1p 3n 0 0.25p
let vdd0 = v(vdd)[0]
let hv = vdd0/2
let v10 = 0.1*vdd0
let v20 = 0.2*vdd0
let v80 = 0.8*vdd0
let v90 = 0.9*vdd0
meas tran ti when v(in)=$&hv rise=1 td=1.5n > /dev/null
let tst = ti - tp/2
meas tran tr when v(out)=$&v20 rise=1 td=$&tst > /dev/null
meas tran tr2 when v(out)=$&v80 rise=1 td=$&tst > /dev/null
meas tran tr1 when v(out)=$&v10 rise=1 td=$&tst > /dev/null
meas tran tr9 when v(out)=$&v90 rise=1 td=$&tst > /dev/null
meas tran to when v(out)=$&hv rise=1 td=$&ti > /dev/null
meas tran tof when v(out)=$&hv fall=1 td=$&to > /dev/null
meas tran tf when v(out)=$&v80 fall=1 td=$&to > /dev/null
meas tran tf2 when v(out)=$&v20 fall=1 td=$&to > /dev/null
meas tran tf9 when v(out)=$&v90 fall=1 td=$&to > /dev/null
meas tran tf1 when v(out)=$&v10 fall=1 td=$&to > /dev/null
meas tran tif when v(in)=$&hv fall=1 td=$&ti > /dev/null
meas tran to2 when v(out)=$&hv rise=1 td=$&tof > /dev/null
let rise_ps = (tr2 - tr)*1e12
let fall_ps = (tf2 - tf)*1e12
let rise1090_ps = (tr9 - tr1)*1e12
let fall1090_ps = (tf1 - tf9)*1e12
let tpd_rise_ps = (to - ti)*1e12
let tpd_fall_ps = (tof - tif)*1e12
let duty_err_pct = 100*((tof - to)/(to2 - to) - 0.5)
* self-check of the delay code: rc trails ra's first rise by 7 ps
meas tran tca when v(ra)=$&hv rise=1 > /dev/null
meas tran tcc when v(rc)=$&hv rise=1 > /dev/null
let chk_tpd = (tcc - tca)*1e12
* self-check of the pulse code on ra (60 ps pulse last, one runt to 40 %) and rb (60 ps first)
let j = 0
foreach sig ra rb
  let n = length(v($sig))
  let dg = v($sig) gt hv
  let dd = dg[1,n-1] - dg[0,n-2]
  let npul[j] = floor(mean(dd gt 0)*(n-1) + 0.5)
  let dg = v($sig) gt v10
  let dd = dg[1,n-1] - dg[0,n-2]
  let n10 = floor(mean(dd gt 0)*(n-1) + 0.5)
  let dg = v($sig) gt v90
  let dd = dg[1,n-1] - dg[0,n-2]
  let nrun[j] = n10 - floor(mean(dd gt 0)*(n-1) + 0.5)
  let minh[j] = 1
  let k = 1
  while k le npul[j]
    meas tran tpr when v($sig)=$&hv rise=$&k > /dev/null
    meas tran tpf when v($sig)=$&hv fall=$&k > /dev/null
    if tpf - tpr lt minh[j]
      let minh[j] = tpf - tpr
    end
    let k = k + 1
  end
  let j = j + 1
end
let chk_minh_a = minh[0]*1e12
let chk_minh_b = minh[1]*1e12
let chk_runts_a = nrun[0]
let chk_runts_b = nrun[1]
if abs(chk_minh_a - 60) gt 0.5 or abs(chk_minh_b - 60) gt 0.5 or chk_runts_a ne 1 or chk_runts_b ne 0 or abs(chk_tpd - 7) gt 0.05
  echo "error: bench self-check failed"
end
print chk_tpd chk_minh_a chk_minh_b chk_runts_a chk_runts_b
print rise_ps fall_ps rise1090_ps fall1090_ps tpd_rise_ps tpd_fall_ps duty_err_pct
* ---- run 2: oe toggles through 32 phases of each edge
let x = 1e-9
alterparam oetd = $&x
let x = 2*tp + tp/64
alterparam oepw = $&x
let x = 4*tp + tp/32
alterparam oeper = $&x
reset
let x = 1e-9 + 33*(4*tp + tp/32)
tran 0.1p $&x 0 0.25p
let n = length(v(out))
let dg = v(out) gt hv
let dd = dg[1,n-1] - dg[0,n-2]
let npul[2] = floor(mean(dd gt 0)*(n-1) + 0.5)
let dg = v(out) gt v10
let dd = dg[1,n-1] - dg[0,n-2]
let n10 = floor(mean(dd gt 0)*(n-1) + 0.5)
let dg = v(out) gt v90
let dd = dg[1,n-1] - dg[0,n-2]
let nrun[2] = n10 - floor(mean(dd gt 0)*(n-1) + 0.5)
let minh[2] = 1
let k = 1
while k le npul[2]
  meas tran tpr when v(out)=$&hv rise=$&k > /dev/null
  meas tran tpf when v(out)=$&hv fall=$&k > /dev/null
  if tpf - tpr lt minh[2]
    let minh[2] = tpf - tpr
  end
  let k = k + 1
end
let pulses = npul[2]
let runts = nrun[2]
let min_high_ps = minh[2]*1e12
if pulses lt 32
  echo "error: too few out pulses while oe toggles"
end
print pulses min_high_ps runts
* ---- run 3: both oe edges step by 1.25 ps across the first latch's closing after an in fall
let x = 232.5e-12 + 4*tp + 2e-12 - 2.5e-12
alterparam oetd = $&x
let x = 2*tp - 5e-12
alterparam oepw = $&x
let x = 4*tp + 1.25e-12
alterparam oeper = $&x
reset
let x = 1.3e-9 + 32*(4*tp + 1.25e-12)
tran 0.1p $&x 0 0.25p
let n = length(v(out))
let dg = v(out) gt hv
let dd = dg[1,n-1] - dg[0,n-2]
let npul[2] = floor(mean(dd gt 0)*(n-1) + 0.5)
let dg = v(out) gt v10
let dd = dg[1,n-1] - dg[0,n-2]
let n10 = floor(mean(dd gt 0)*(n-1) + 0.5)
let dg = v(out) gt v90
let dd = dg[1,n-1] - dg[0,n-2]
let nrun[2] = n10 - floor(mean(dd gt 0)*(n-1) + 0.5)
let minh[2] = 1
let k = 1
while k le npul[2]
  meas tran tpr when v(out)=$&hv rise=$&k > /dev/null
  meas tran tpf when v(out)=$&hv fall=$&k > /dev/null
  if tpf - tpr lt minh[2]
    let minh[2] = tpf - tpr
  end
  let k = k + 1
end
let fine_pulses = npul[2]
let fine_runts = nrun[2]
let fine_min_high_ps = minh[2]*1e12
if fine_pulses lt 32
  echo "error: too few out pulses while oe toggles"
end
print fine_pulses fine_min_high_ps fine_runts
* ---- run 4: bisection of each oe edge's phase across the capture boundary after an in fall
let tfall = 232.5e-12 + 3*tp
let tread = tfall + tp/2 + 100e-12
let x = 2e-6
alterparam oeper = $&x
let x = 1e-6
alterparam oepw = $&x
let cs = 0
while cs lt 2
  let x = cs
  alterparam oev1 = $&x
  let x = 1 - cs
  alterparam oev2 = $&x
  * decisions at 0 and at 40 ps must differ
  let lo = 0
  let hi = 40e-12
  let b = 0
  while b lt 2
    let x = tfall - 2.5e-12 + b*hi
    alterparam oetd = $&x
    reset
    tran 0.1p 1.6n 0 0.25p
    meas tran vq find v(out) at=$&tread > /dev/null
    let dq = vq gt hv
    if b eq 0
      let d0 = dq
    else
      let d1 = dq
    end
    let b = b + 1
  end
  if d0 eq d1
    echo "error: no capture boundary between 0 and 40 ps after the in fall"
  end
  let i = 0
  while i lt 12
    let x = tfall - 2.5e-12 + (lo + hi)/2
    alterparam oetd = $&x
    reset
    tran 0.1p 1.6n 0 0.25p
    meas tran vq find v(out) at=$&tread > /dev/null
    let dq = vq gt hv
    if dq eq d0
      let lo = (lo + hi)/2
    else
      let hi = (lo + hi)/2
    end
    let i = i + 1
  end
  let ph[cs] = (lo + hi)/2*1e12
  let rs[cs] = 0
  let b = 0
  while b lt 2
    let x = tfall - 2.5e-12 + lo + b*(hi - lo)
    alterparam oetd = $&x
    reset
    tran 0.1p 1.6n 0 0.25p
    let mid = (v(xdut.n1) gt v10)*(v(xdut.n1) lt v90)*(time gt tfall)*(time lt tfall + tp/2)
    let tl = vecmax(mid*time) - tfall
    if tl gt rs[cs]
      let rs[cs] = tl
    end
    let n = length(v(out))
    let dg = v(out) gt hv
    let dd = dg[1,n-1] - dg[0,n-2]
    let npul[2] = floor(mean(dd gt 0)*(n-1) + 0.5)
    let dg = v(out) gt v10
    let dd = dg[1,n-1] - dg[0,n-2]
    let n10 = floor(mean(dd gt 0)*(n-1) + 0.5)
    let dg = v(out) gt v90
    let dd = dg[1,n-1] - dg[0,n-2]
    let meta_runts = meta_runts + n10 - floor(mean(dd gt 0)*(n-1) + 0.5)
    let k = 1
    while k le npul[2]
      meas tran tpr when v(out)=$&hv rise=$&k > /dev/null
      meas tran tpf when v(out)=$&hv fall=$&k > /dev/null
      if tpf - tpr lt meta_min_high_ps
        let meta_min_high_ps = tpf - tpr
      end
      let k = k + 1
    end
    let b = b + 1
  end
  let cs = cs + 1
end
let meta_rise_phase_ps = ph[0]
let meta_fall_phase_ps = ph[1]
let meta_rise_resolve_ps = rs[0]*1e12
let meta_fall_resolve_ps = rs[1]*1e12
let meta_min_high_ps = meta_min_high_ps*1e12
print meta_rise_phase_ps meta_rise_resolve_ps meta_fall_phase_ps meta_fall_resolve_ps
print meta_min_high_ps meta_runts
.endc
.end
