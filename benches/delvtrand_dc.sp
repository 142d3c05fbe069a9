* delvtrand_dc: does the kit's OSDI BSIM-CMG take delvtrand as a threshold shift (design note 92)?
* One nmos_rvt and one pmos_rvt of one fin at |Vds| = 0.7 V: the drain current with
* delvtrand = +10 mV against the current with the gate driven 10 mV harder, at five gate voltages.
* Printed: ratio_n_K, ratio_p_K = I(delvtrand 10 mV) / I(|Vgs| + 10 mV), which is 1 for a
* threshold shift of exactly 10 mV (lowering |Vt|), and gain_n_K = I(delvtrand 10 mV) / I(0),
* the current's own change (K = |Vgs| in mV).
* Run: python3 -m benches.ngrun benches/delvtrand_dc.sp --corner tt
Vd0 d0 0 0.7
Vd1 d1 0 0.7
Vg0 g0 0 0.4
Vg1 g1 0 0.4
N0 d0 g0 0 0 nmos_rvt l=20n nfin=1
N1 d1 g1 0 0 nmos_rvt l=20n nfin=1 delvtrand=0.01
Vp0 p0 0 0
Vp1 p1 0 0
Vsp sp 0 0.7
Vgp0 gp0 0 0.3
Vgp1 gp1 0 0.3
Np0 p0 gp0 sp sp pmos_rvt l=20n nfin=1
Np1 p1 gp1 sp sp pmos_rvt l=20n nfin=1 delvtrand=0.01
.control
foreach vg 0.25 0.35 0.45 0.55 0.70
  alter Vg0 dc = $vg
  alter Vg1 dc = $vg
  op
  let ia = -i(Vd0)
  let ib = -i(Vd1)
  set sa = $&ia
  set sb = $&ib
  alter Vg0 dc = $vg + 0.01
  op
  let ic = -i(Vd0)
  let r = $sb / ic
  let g = $sb / $sa
  let k = $vg * 1000
  echo "ratio_n_$&k = $&r"
  echo "gain_n_$&k = $&g"
end
foreach vg 0.25 0.35 0.45 0.55 0.70
  let vgp = 0.7 - $vg
  let vgq = 0.69 - $vg
  set svgp = $&vgp
  set svgq = $&vgq
  alter Vgp0 dc = $svgp
  alter Vgp1 dc = $svgp
  op
  let ia = i(Vp0)
  let ib = i(Vp1)
  set sa = $&ia
  set sb = $&ib
  alter Vgp0 dc = $svgq
  op
  let ic = i(Vp0)
  let r = $sb / ic
  let g = $sb / $sa
  let k = $vg * 1000
  echo "ratio_p_$&k = $&r"
  echo "gain_p_$&k = $&g"
end
.endc
.end
