bench_inbuf: lq_inbuf duty, replica skew and edges at 4.4 GHz
* Pad driven by an ideal pulse (15 ps edges, 50 % duty) behind 50 ohm. Every output loads one
* standard input (nmos_rvt/pmos_rvt nfin=2 inverter) plus wire. In the core ck_x drives three
* standard inputs (lq_div8, lq_refdet, lq_tdc) plus its wire: --param xload=3 runs that load.
* Prints the duty of each output (%), the worst duty error (%), the rise and fall skew among
* ck_m, ck_pd, ck_s, ck_o (ps), the lag of ck_x behind ck_m (ps) and the 20-80 % rise and fall
* times of ck_m (ps).
* Self-check: the same measurement code first runs on ideal reference waves with known answers
* (duty 40 %, skew 1.5 ps in both orders); a miss prints an error line, which fails the run.
.param freq=4.4e9 xload=1
.param tper={1/freq}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck src 0 pulse(0 {vdd} 100p 15p 15p {tper/2-15p} {tper})
Rs src ck_pad {50*rmul}
Cpad ck_pad 0 {cwire}
Xdut ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss lq_inbuf
* one standard input on each output, its output net with wire load
Nnlm lm ck_m vss vss nmos_rvt l=20n nfin=2
Nplm lm ck_m vdd vdd pmos_rvt l=20n nfin=2
Nnld ld ck_pd vss vss nmos_rvt l=20n nfin=2
Npld ld ck_pd vdd vdd pmos_rvt l=20n nfin=2
Nnls ls ck_s vss vss nmos_rvt l=20n nfin=2
Npls ls ck_s vdd vdd pmos_rvt l=20n nfin=2
Nnlo lo ck_o vss vss nmos_rvt l=20n nfin=2
Nplo lo ck_o vdd vdd pmos_rvt l=20n nfin=2
Nnlx lx ck_x vss vss nmos_rvt l=20n nfin=2 m={xload}
Nplx lx ck_x vdd vdd pmos_rvt l=20n nfin=2 m={xload}
Clm lm 0 {cwire}
Cld ld 0 {cwire}
Cls ls 0 {cwire}
Clo lo 0 {cwire}
Clx lx 0 {cwire*xload}
Cwm ck_m 0 {cwire}
Cwd ck_pd 0 {cwire}
Cws ck_s 0 {cwire}
Cwo ck_o 0 {cwire}
Cwx ck_x 0 {cwire*xload}
* ideal reference waves for the self-check (bench parts only)
Vr40 r40 0 pulse(0 {vdd} 100p 15p 15p {0.4*tper-15p} {tper})
Vra ra 0 pulse(0 {vdd} 100p 15p 15p {tper/2-15p} {tper})
Vrb rb 0 pulse(0 {vdd} 101.5p 15p 15p {tper/2-15p} {tper})
.tran 0.1p 3.8n 0 0.25p
.control
set noaskquit
run
let hv = v(vdd)[0]/2
let v20 = v(vdd)[0]*0.2
let v80 = v(vdd)[0]*0.8
let tp = 1/4.4e9
* duty averaged over 10 cycles after 1 ns: (mean high time) / (mean period)
let duty = vector(7)
let k = 0
foreach out r40 ra ck_m ck_pd ck_s ck_o ck_x
  meas tran tr1 when v($out)=$&hv rise=1 td=1n > /dev/null
  meas tran tr11 when v($out)=$&hv rise=11 td=1n > /dev/null
  meas tran tf1 when v($out)=$&hv fall=1 td=$&tr1 > /dev/null
  meas tran tf11 when v($out)=$&hv fall=11 td=$&tr1 > /dev/null
  let duty[k] = 100*((tf1 - tr1) + (tf11 - tr11))/2/((tr11 - tr1)/10)
  let k = k + 1
end
* skew: spread of the first rise (and fall) after 1 ns among a list of nets
let trs = vector(4)
let tfs = vector(4)
let k = 0
foreach out ra rb
  meas tran tr when v($out)=$&hv rise=1 td=1n > /dev/null
  meas tran tf when v($out)=$&hv fall=1 td=1n > /dev/null
  let trs[k] = tr
  let tfs[k] = tf
  let k = k + 1
end
let ab = (vecmax(trs[0,1]) - vecmin(trs[0,1]))*1e12
let k = 0
foreach out rb ra
  meas tran tr when v($out)=$&hv rise=1 td=1n > /dev/null
  let trs[k] = tr
  let k = k + 1
end
let ba = (vecmax(trs[0,1]) - vecmin(trs[0,1]))*1e12
let k = 0
foreach out ck_m ck_pd ck_s ck_o
  meas tran tr when v($out)=$&hv rise=1 td=1n > /dev/null
  meas tran tf when v($out)=$&hv fall=1 td=1n > /dev/null
  let trs[k] = tr
  let tfs[k] = tf
  let k = k + 1
end
let skew_rise_ps = (vecmax(trs) - vecmin(trs))*1e12
let skew_fall_ps = (vecmax(tfs) - vecmin(tfs))*1e12
meas tran t0 when v(ck_m)=$&hv rise=1 td=1n > /dev/null
meas tran tx when v(ck_x)=$&hv rise=1 td=1n > /dev/null
let x_lag_ps = (tx - t0)*1e12
let tst = t0 - tp/2
meas tran trise trig v(ck_m) val=$&v20 rise=1 td=$&tst targ v(ck_m) val=$&v80 rise=1 td=$&tst > /dev/null
meas tran tfall trig v(ck_m) val=$&v80 fall=1 td=$&t0 targ v(ck_m) val=$&v20 fall=1 td=$&t0 > /dev/null
* self-check on the reference waves
let chk_duty40 = duty[0]
let chk_duty50 = duty[1]
let chk_skew_ab = ab
let chk_skew_ba = ba
if abs(chk_duty40 - 40) gt 0.02 or abs(chk_duty50 - 50) gt 0.02 or abs(ab - 1.5) gt 0.02 or abs(ba - 1.5) gt 0.02
  echo "error: bench self-check failed"
end
print chk_duty40 chk_duty50 chk_skew_ab chk_skew_ba
let duty_m = duty[2]
let duty_pd = duty[3]
let duty_s = duty[4]
let duty_o = duty[5]
let duty_x = duty[6]
let duty_err_max = vecmax(abs(duty[2,6] - 50))
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
print duty_m duty_pd duty_s duty_o duty_x duty_err_max
print skew_rise_ps skew_fall_ps x_lag_ps rise_ps fall_ps
.endc
.end
