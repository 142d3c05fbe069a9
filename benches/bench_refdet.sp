bench_refdet: lq_refdet set and clear times for ck stopped low and stopped high, false sets
* ck: an ideal 3.6 GHz pulse (15 ps edges, 50 % duty) gated by ideal levels (bench parts) behind
* 50 ohm: running, stopped LOW for 180.5 periods (50.1 ns, from a fall to the next rise),
* running, stopped HIGH for 180.5 periods (from a rise to the next fall), running. The gate
* levels switch while the pulse is flat, so no runt is made. rst_n: low for the first 1.5 ns
* (ck running) and for 2 ns late in the low stop. ref_lost loads the logic (0.5 fF) plus wire.
* Prints set_low_ns / set_high_ns (last ck edge to ref_lost rising, 50 % points),
* clear_low_ns / clear_high_ns (first returning ck edge to ref_lost falling), false_sets (ref_lost
* rises while ck runs), run_peak_mv (highest timer node while ck runs, after the first 0.5 ns),
* rst_lost (highest ref_lost during the two reset windows, fraction of vdd; it is low in reset).
* Self-check: the timing and counting code first runs on an ideal reference wave with known
* answers (set 2.000 ns, clear 0.300 ns, one false set); a miss fails the run.
.param freq=3.6e9
.param tper={1/freq}
.param ta={50p+11.5*tper+30p}
.param tb={ta+180*tper}
.param tc={50p+203*tper+30p}
.param td={tc+180*tper}
.param tend={td+12*tper}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vp p 0 pulse(0 {vdd} 50p 15p 15p {tper/2-15p} {tper})
Ven en 0 pwl(0 1 {ta} 1 {ta+1p} 0 {tb} 0 {tb+1p} 1 {tc} 1 {tc+1p} 0 {td} 0 {td+1p} 1)
Vhi hi 0 pwl(0 0 {tc} 0 {tc+1p} 1 {td} 1 {td+1p} 0)
Bck sck 0 v=v(p)*v(en)+{vdd}*v(hi)
Rck sck ck {50*rmul}
Vrst srst 0 pwl(0 0 1.5n 0 {1.5n+10p} {vdd} {ta+40n} {vdd} {ta+40n+10p} 0 {ta+42n} 0 {ta+42n+10p} {vdd})
Rrst srst rst_n {50*rmul}
Cck ck 0 {cwire}
Crst rst_n 0 {cwire}
Xdut ck rst_n ref_lost vdd vss lq_refdet
Cq ref_lost 0 {0.5f*cmul+cwire}
* ideal reference for the self-check: rises 2.000 ns after the last edge of the low stop, falls
* 0.300 ns after the first returning edge; one extra 100 ps pulse while ck runs
Vref rf 0 pwl(0 0 {50p+11.5*tper+7.5p+2n-5p} 0 {50p+11.5*tper+7.5p+2n+5p} {vdd} {50p+192*tper+7.5p+0.3n-5p} {vdd} {50p+192*tper+7.5p+0.3n+5p} 0 {tb+3n} 0 {tb+3n+10p} {vdd} {tb+3.1n} {vdd} {tb+3.1n+10p} 0)
Rref rf 0 1k
* rshunt: 1 Tohm from every node to ground (under 1 pA), for the DC operating point at ff
.option rshunt=1e12
.tran 0.2p {tend} 0 1p
.control
set noaskquit
run
let tp = 1/3.6e9
let vdd0 = v(vdd)[0]
let hv = vdd0/2
let x = 0
let ta = 50e-12 + 11.5*tp + 30e-12
let tb = ta + 180*tp
let tc = 50e-12 + 203*tp + 30e-12
let td = tc + 180*tp
* the ck edges that bound each stop, measured on ck itself: last fall before the low stop, first
* rise after it, last rise before the high stop, first fall after it
let x = ta - tp
meas tran e1 when v(ck)=$&hv fall=1 td=$&x > /dev/null
meas tran e2 when v(ck)=$&hv rise=1 td=$&tb > /dev/null
let x = tc - tp
meas tran e3 when v(ck)=$&hv rise=1 td=$&x > /dev/null
meas tran e4 when v(ck)=$&hv fall=1 td=$&td > /dev/null
let n = length(time)
let tm = time[1,n-1]
* running windows: before ta, between tb and tc, after td (ignoring the first 0.5 ns); for the
* timer peak also without the first two periods after each return (the stopped node empties)
let run = (tm gt 0.5e-9)*(tm lt ta) + (tm gt tb)*(tm lt tc) + (tm gt td)
let run2 = (tm gt 0.5e-9)*(tm lt ta) + (tm gt tb + 2*tp)*(tm lt tc) + (tm gt td + 2*tp)
* ---- self-check on the reference wave
meas tran tr1 when v(rf)=$&hv rise=1 td=$&ta > /dev/null
meas tran tf1 when v(rf)=$&hv fall=1 td=$&tb > /dev/null
let chk_set = (tr1 - (50e-12 + 11.5*tp + 7.5e-12))*1e9
let chk_clear = (tf1 - (50e-12 + 192*tp + 7.5e-12))*1e9
let dg = v(rf) gt hv
let dd = dg[1,n-1] - dg[0,n-2]
let chk_false = floor(mean((dd gt 0)*run)*(n-1) + 0.5)
if abs(chk_set - 2) gt 0.001 or abs(chk_clear - 0.3) gt 0.001 or chk_false ne 1
  echo "error: bench self-check failed"
end
print chk_set chk_clear chk_false
* ---- the detector
meas tran tr1 when v(ref_lost)=$&hv rise=1 td=$&ta > /dev/null
meas tran tf1 when v(ref_lost)=$&hv fall=1 td=$&tb > /dev/null
meas tran tr2 when v(ref_lost)=$&hv rise=1 td=$&tc > /dev/null
meas tran tf2 when v(ref_lost)=$&hv fall=1 td=$&td > /dev/null
let set_low_ns = (tr1 - e1)*1e9
let clear_low_ns = (tf1 - e2)*1e9
let set_high_ns = (tr2 - e3)*1e9
let clear_high_ns = (tf2 - e4)*1e9
let dg = v(ref_lost) gt hv
let dd = dg[1,n-1] - dg[0,n-2]
let false_sets = floor(mean((dd gt 0)*run)*(n-1) + 0.5)
let xmax = v(xdut.xh)
let xl = v(xdut.xl)
let xmax = xmax*(xmax gt xl) + xl*(xl ge xmax)
let run_peak_mv = 1000*vecmax(xmax[1,n-1]*run2)
let rw = (tm gt 0.2e-9)*(tm lt 1.4e-9) + (tm gt ta + 40.2e-9)*(tm lt ta + 41.8e-9)
let rst_lost = vecmax(v(ref_lost)[1,n-1]*rw)/vdd0
print set_low_ns clear_low_ns set_high_ns clear_high_ns false_sets run_peak_mv rst_lost
.endc
.end
