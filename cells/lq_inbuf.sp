* lq_inbuf: clock input buffer of Lerka-Quad (ASAP7, hand-written).
* Restores the edges of ck_pad (driven through 50 ohm, 3.6 to 4.4 GHz) and gives five outputs of
* the same polarity as ck_pad, each from an identical final inverter: ck_m (master line input),
* ck_pd (phase detector clock), ck_s (slave input), ck_o (out0 buffer), ck_x (divider, refdet,
* TDC clock). Four inversions from pad to every output.
* Sizes: n and p fins nearly equal in each stage (on these models a 2-fin inverter's rise and
* fall delays match within 0.1 ps at tt), so rise and fall errors cancel stage by stage; stage
* effort about 3 from the pad to the five final stages. One extra p fin in stage 3 trims the
* duty: with 10/10 the outputs measured 50.24 % at tt (50.35 ss, 50.21 ff), with 10n/11p
* 50.04 % (50.06, 50.06).
* Mismatch (design note 95): every device is written as one-fin devices in parallel (m = its
* fins), which the mismatch bench draws one threshold offset each (sigvt per device), so a stage's
* offset averages over its fins; the circuit is the same (tt delays equal to 1 fs).
* Devices: 16.
.subckt lq_inbuf ck_pad ck_m ck_pd ck_s ck_o ck_x vdd vss
* stage 1: pad receiver; 2 fins keep the pad load small (3 p fins made the duty 49.3 % at tt,
* 3 n fins 51.1 %)
Nn1 a1 ck_pad vss vss nmos_rvt l=20n nfin=1 m=2
Np1 a1 ck_pad vdd vdd pmos_rvt l=20n nfin=1 m=2
* stage 2: 4 fins, effort 3 from stage 1 into stage 3
Nn2 a2 a1 vss vss nmos_rvt l=20n nfin=1 m=4
Np2 a2 a1 vdd vdd pmos_rvt l=20n nfin=1 m=4
* stage 3: common driver of the five final stages (5 x 6 fins of gate): 10 fins, effort 3;
* 11 p fins for the duty (12 gave 49.86 % at tt)
Nn3 a3 a2 vss vss nmos_rvt l=20n nfin=1 m=10
Np3 a3 a2 vdd vdd pmos_rvt l=20n nfin=1 m=11
* final stages, one per replica, identical: 3 fins drive one standard input (2+2 fins) plus wire
Nnm ck_m a3 vss vss nmos_rvt l=20n nfin=1 m=3
Npm ck_m a3 vdd vdd pmos_rvt l=20n nfin=1 m=3
Nnd ck_pd a3 vss vss nmos_rvt l=20n nfin=1 m=3
Npd ck_pd a3 vdd vdd pmos_rvt l=20n nfin=1 m=3
Nns ck_s a3 vss vss nmos_rvt l=20n nfin=1 m=3
Nps ck_s a3 vdd vdd pmos_rvt l=20n nfin=1 m=3
Nno ck_o a3 vss vss nmos_rvt l=20n nfin=1 m=3
Npo ck_o a3 vdd vdd pmos_rvt l=20n nfin=1 m=3
Nnx ck_x a3 vss vss nmos_rvt l=20n nfin=1 m=3
Npx ck_x a3 vdd vdd pmos_rvt l=20n nfin=1 m=3
* wire load of every internal net
Ca1 a1 0 {cwire}
Ca2 a2 0 {cwire}
Ca3 a3 0 {cwire}
.ends lq_inbuf
