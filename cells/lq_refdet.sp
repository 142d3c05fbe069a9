* lq_refdet: missing-edge detector of Lerka-Quad (ASAP7, hand-written).
* Two timers, one for each level of ck. Timer h charges its node xh while ck is high and is
* emptied while ck is low; timer l charges xl while ck is low and is emptied while ck is high.
* Each charges a 3.2 fF capacitor through an always-on long pmos (L = 2 um, about 0.5 uA at tt,
* 0.3 uA at ss, 1.1 uA at ff at half supply), so ck stopped at either level fills one node in
* nanoseconds, while a running ck (half periods of at most 139 ps at 3.6 GHz) lets it rise only
* tens of mV. 3.2 fF centres the set time in 0.5 to 10 ns on a log scale: with 4 fF it measured
* 1.30 ns at ff and 6.05 ns at ss (margins 2.6x and 1.65x), so the capacitor was scaled by 0.8.
* ref_lost = (xh OR xl) AND rst_n, through an OR-AND-invert gate and an inverter: ref_lost is
* LOW during reset (rst_n low), whatever ck does. The first returning edge of the other level
* empties the full node through a 2-fin nmos, so ref_lost clears within one period.
* Measured (bench_refdet, 3.6 GHz, 50 ns stops): set 2.48 ns (stopped low) / 2.42 ns (stopped
* high) at tt, 4.99 / 4.84 at ss, 1.12 / 1.09 at ff; clear 43 to 106 ps after the first
* returning edge; timer nodes peak at 10 to 48 mV while ck runs; no false set at 3.6 GHz.
* Devices: 16 (plus two ideal capacitors).
.subckt lq_refdet ck rst_n ref_lost vdd vss
* standard input: one nfin=2 inverter (the load every replica output sees)
Nnc ckb ck vss vss nmos_rvt l=20n nfin=2
Npc ckb ck vdd vdd pmos_rvt l=20n nfin=2
* second phase for timer l's reset gate; 1 fin drives one 2-fin gate
Nni cki ckb vss vss nmos_rvt l=20n nfin=1
Npi cki ckb vdd vdd pmos_rvt l=20n nfin=1
* timer h: weak charge (gate on vss, L = 2 um: a current, not a switch), 2-fin reset on ckb
Nwh xh vss vdd vdd pmos_rvt l=2u nfin=1
Nrh xh ckb vss vss nmos_rvt l=20n nfin=2
Ch xh 0 {3.2f*cmul}
* timer l: the same, reset on cki (high while ck is high)
Nwl xl vss vdd vdd pmos_rvt l=2u nfin=1
Nrl xl cki vss vss nmos_rvt l=20n nfin=2
Cl xl 0 {3.2f*cmul}
* lost_b = NOT((xh OR xl) AND rst_n); 1-fin devices, the timer nodes rise slowly anyway
Nna lost_b xh nl vss nmos_rvt l=20n nfin=1
Nnb lost_b xl nl vss nmos_rvt l=20n nfin=1
Nnr nl rst_n vss vss nmos_rvt l=20n nfin=1
Npa lost_b xh pl vdd pmos_rvt l=20n nfin=1
Npb pl xl vdd vdd pmos_rvt l=20n nfin=1
Npr lost_b rst_n vdd vdd pmos_rvt l=20n nfin=1
* output inverter; 2 fins drive the logic's input
Nno ref_lost lost_b vss vss nmos_rvt l=20n nfin=2
Npo ref_lost lost_b vdd vdd pmos_rvt l=20n nfin=2
* wire load of every internal net
Cckb ckb 0 {cwire}
Ccki cki 0 {cwire}
Cxh xh 0 {cwire}
Cxl xl 0 {cwire}
Cnl nl 0 {cwire}
Cpl pl 0 {cwire}
Clb lost_b 0 {cwire}
.ends lq_refdet
