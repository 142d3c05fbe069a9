cosim_smoke: lq_logic in d_cosim (Icarus through ivlng), digital stimuli only
* Shows that the co-simulated logic loads and runs: the measurement code after reset, the count
* decoded from a fixed TDC word, an override written through the register port reaching the bus,
* and fine steps following bb_q in both directions. No transistors; the sources and bridges are
* bench parts. Build first: make cosim-vvp (writes build/cosim/lq_cosim.vvp). Run with
*   python3 -m benches.ngrun benches/cosim_smoke.sp --corner tt
* (run folder build/bench/cosim_smoke-tt/, hence the relative .vvp path below).
*
* Stimuli: ck_div 500 MHz, hclk 100 MHz, rst_n released at 10 ns, TDC word 0x0000FF0F (taps 1..4
* high, 5..8 low, 9..16 high: the first low run ends at tap 9, n 9, which the logic's tap table,
* K0 and count 9's offset decode to C0 f11: x = (TAPPOS of taps 8 and 9 - 2 K0 + 2 XOFF + 1) / 2
* = (137 + 156 - 332 + 40 + 1) / 2 = 1 in Q.6 (rounded down), f = 32 + round(44 (1 - 32) / 64) = 11),
* bb_q high (slower) to 120 ns then low.
* Register writes: addr 1 <- 212 = {C 3, f 20} (hclk rise at 65 ns), addr 0 <- 1 (go, 85 ns).
* Expected: c/f = 255/0 after reset; tdc_en high for one 2 ns cycle; 0/11 after the first load;
* 7/20 at the override; +1 every 2 ck_div cycles while bb_q is high (5 in 20 ns), -1 every 2
* cycles while it is low; one measurement only; cal_fail low. smoke_failures counts the known answers missed.

* ---------------- stimuli (bench parts) ----------------
vck   ack   0 pulse(0 0.7 1n 20p 20p 980p 2n)
vhck  ahck  0 pulse(0 0.7 5n 20p 20p 4.98n 10n)
vrst  arst  0 pwl(0 0 10n 0 10.02n 0.7)
vbb   abb   0 pwl(0 0.7 120n 0.7 120.02n 0)
vwe   awe   0 pwl(0 0 61n 0 61.02n 0.7 69n 0.7 69.02n 0 81n 0 81.02n 0.7 89n 0.7 89.02n 0)
* addr[0] high for the first write (addr 1), low for the second (addr 0)
va0   aa0   0 pwl(0 0 60n 0 60.02n 0.7 70n 0.7 70.02n 0)
* wdata = 212 (bits 2, 4, 6, 7) for the first write, 1 (bit 0) for the second
vw0   aw0   0 pwl(0 0 80n 0 80.02n 0.7 90n 0.7 90.02n 0)
vw2   aw2   0 pwl(0 0 60n 0 60.02n 0.7 70n 0.7 70.02n 0)
.model stim_adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
astim [ack ahck arst abb awe aa0 aw0 aw2] [ck hck rst bb we a0 w0 w2] stim_adc
adlo  lo d_lo
.model d_lo d_pulldown
adhi  hi d_hi
.model d_hi d_pullup

* ---------------- the logic ----------------
* input pins, din[56] first: tdc_q[31:0] = 0x0000FF0F, wdata[15:0], addr[2:0], we, ref_lost,
* bb_q, rst_n, hclk, ck_div
adut [ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo lo lo lo hi hi hi hi
+      lo lo lo lo lo lo lo lo w2 w2 lo w2 lo w2 lo w0
+      lo lo a0 we lo bb rst hck ck ]
+    [ rd15 rd14 rd13 rd12 rd11 rd10 rd9 rd8 rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0
+      cal lock oe ten f5 f4 f3 f2 f1 f0 c7 c6 c5 c4 c3 c2 c1 c0
+      cs7 cs6 cs5 cs4 cs3 cs2 cs1 cs0 fs5 fs4 fs3 fs2 fs1 fs0 ] lq_logic
.model lq_logic d_cosim simulation="ivlng" sim_args=["../../cosim/lq_cosim.vvp"] delay=1p

* ---------------- observation (bench parts) ----------------
.model obs_dac dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
aobs [c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 ten cal lock]
+    [vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vf0 vf1 vf2 vf3 vf4 vf5 vten vcal vlock] obs_dac

.tran 10p 160n
.control
set num_threads=1
run
let cbus = v(vc0) + 2*v(vc1) + 4*v(vc2) + 8*v(vc3) + 16*v(vc4) + 32*v(vc5) + 64*v(vc6) + 128*v(vc7)
let fbus = v(vf0) + 2*v(vf1) + 4*v(vf2) + 8*v(vf3) + 16*v(vf4) + 32*v(vf5)
meas tran c_reset find cbus at=9n
meas tran f_reset find fbus at=9n
meas tran tdc_en_at when v(vten)=0.5 rise=1
meas tran tdc_en_ns trig v(vten) val=0.5 rise=1 targ v(vten) val=0.5 fall=1
meas tran tdc_en_later max v(vten) from=20n to=160n
meas tran c_meas find cbus at=26.5n
meas tran f_meas find fbus at=26.5n
meas tran t_override when v(vc2)=0.5 rise=1 td=40n
let t1 = t_override + 0.5e-9
let t2 = t_override + 20.5e-9
meas tran c_override find cbus at=$&t1
meas tran f_override find fbus at=$&t1
meas tran f_later find fbus at=$&t2
meas tran f_120 find fbus at=124.5n
meas tran f_140 find fbus at=144.5n
meas tran cal_fail_max max v(vcal) from=40n to=160n
meas tran lock_max max v(vlock)
let tdc_en_width_ns = tdc_en_ns * 1e9
let f_up_steps = f_later - f_override
let f_down_steps = f_140 - f_120
* known answers (to 0.01); ngrun.py fails the run on any failed measure
let smoke_failures = 0
if abs(c_reset - (255)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(f_reset - (0)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(tdc_en_width_ns - (2)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(c_meas - (0)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(f_meas - (11)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(c_override - (7)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(f_override - (20)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(f_up_steps - (5)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(f_down_steps - (-5)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(tdc_en_later - (0)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
if abs(cal_fail_max - (0)) gt 0.01
  let smoke_failures = smoke_failures + 1
end
print tdc_en_width_ns f_up_steps f_down_steps tdc_en_later cal_fail_max lock_max
print smoke_failures
.endc
.end
