* lq_inbuf: clock input buffer of Lerka-Quad (ASAP7, hand-written).
* Restores the edges of ck_pad (driven through 50 ohm, 3.6 to 4.4 GHz) and gives five outputs of
* the same polarity as ck_pad, each from an identical final inverter: ck_m (master line input),
* ck_pd (phase detector clock), ck_s (slave input), ck_o (out0 buffer), ck_x (divider, refdet,
* TDC clock). Four inversions from pad to every output.
* Sizes: n and p fins nearly equal in each stage (on these models a 2-fin inverter's rise and
* fall delays match within 0.1 ps at tt), so rise and fall errors cancel stage by stage; stage
* effort about 3 from the pad to stage 3, 2 into the five final stages. One extra p fin in stage
* 3 trims the duty: with 3-fin final stages and 10/10 the outputs measured 50.24 % at tt
* (50.35 ss, 50.21 ff), with 10n/11p 50.04 % (50.06, 50.06); with the 2-fin final stages
* (design note 108) 10n/11p gives 50.01 % (49.96, 50.07), 10 p fins 50.18 % and 12 49.85 % at tt
* (make bench-inbuf).
* Mismatch: every device takes one threshold offset whatever its fins; the one-fin form with
* m = fins below is the same circuit as nfin = fins and averages nothing. With the core's loads
* at ss, 4.4 GHz, a final stage's nmos at +10 mV moves its output's fall 0.32 ps and its pmos
* the rise 0.34 ps, so ck_s less ck_o (and ck_pd less ck_m) spreads by a root sum of 0.48 ps on
* the rise and 0.45 ps on the fall a sigma. The final stages stay 2-fin rvt for their edge
* (design note 108).
* Devices: 16.
.subckt lq_inbuf ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss
* stage 1: pad receiver; 2 fins keep the pad load small (3 p fins made the duty 49.3 % at tt,
* 3 n fins 51.1 %)
Nn1 a1 ck_pad vss vss nmos_rvt l=20n nfin=1 m=2
Np1 a1 ck_pad vdd vdd pmos_rvt l=20n nfin=1 m=2
* stage 2: 4 fins, effort 3 from stage 1 into stage 3
Nn2 a2 a1 vss vss nmos_rvt l=20n nfin=1 m=4
Np2 a2 a1 vdd vdd pmos_rvt l=20n nfin=1 m=4
* stage 3: common driver of the five final stages (5 x 4 fins of gate): 10 fins, effort 2, kept
* from the 3-fin final stages, as the in-place figures below were taken with it; 11 p fins for
* the duty (12 gave 49.85 % at tt)
Nn3 a3 a2 vss vss nmos_rvt l=20n nfin=1 m=10
Np3 a3 a2 vdd vdd pmos_rvt l=20n nfin=1 m=11
* final stages, one per replica, identical: 2 fins each, so each replica's edge is as slow as
* a segment output's and the first master and the slave see the input edge that segments 2 to 4
* see. In place (core_segs deck, C1 f38, tt): with 3 + 3 fins ck_m rose in 7.0 ps (20-80 %)
* against m1's 13.0 ps although it carries more load (1.04 against 0.83 fF), and the first
* master and the slave ran 1.8 to 2.1 ps fast, all of it in the input stage (in to a); with
* 2 + 2 fins ck_m rises in 10.4 ps and the five segments agree within 0.39 ps. 2 n + 4 p like a
* segment's output stage (stage 3 at 5 + 5) rose in 5.8 ps and made the spread 2.9 ps.
Nnm ck_m a3 vss vss nmos_rvt l=20n nfin=1 m=2
Npm ck_m a3 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nnd ck_pd a3 vss vss nmos_rvt l=20n nfin=1 m=2
Npd ck_pd a3 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nns ck_s a3 vss vss nmos_rvt l=20n nfin=1 m=2
Nps ck_s a3 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nno ck_o a3 vss vss nmos_rvt l=20n nfin=1 m=2
Npo ck_o a3 vdd vdd pmos_rvt l=20n nfin=1 m=2
Nnx ck_x a3 vss vss nmos_rvt l=20n nfin=1 m=2
Npx ck_x a3 vdd vdd pmos_rvt l=20n nfin=1 m=2
* wire load of every internal net
Ca1 a1 0 {cwire}
Ca2 a2 0 {cwire}
Ca3 a3 0 {cwire}
.ends lq_inbuf
