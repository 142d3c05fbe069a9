* lq_bbpd: sampling bang-bang phase detector of Lerka-Quad (ASAP7, hand-written).
* Samples d (the fourth master segment's output) on every rise of ck (ck_pd). bb_q = 1 when d was
* already high at the ck rise (line too short), 0 when d was still low.
* Sampler: a static master-slave flip-flop. Its master latch is transparent while ck is low and
* closes at the ck rise; it takes d from d's standard inverter, and its clock phases come from
* ck's standard inverter plus two more inverters (cki, c3), so the clock reaches the master's
* gates later than d reaches the master's node by about the master's own capture time: the flip
* point sits near zero skew and both paths are gate delays, which move together with the corner.
* The master's loop is slvt (at ss its metastable point, vdd/2, sits near the rvt threshold).
* The slave reads the master through a buffer and opens on cki and c3, not on ckb: a slave that
* opened early on the master's own node pulled each sample toward the previous decision (flip
* point 3.3 ps apart after a 1 and after a 0 at tt); now 0.46 ps (tt), 0.64 (ss), 0.36 (ff).
* Recapture: a flip-flop on the FALL of ck_div; in the core ck_div changes 40 to 73 ps after a
* ck fall (bench_div8), away from the sampler's output changes just after each ck rise, so a
* metastable sample has more than half a ck period to resolve and bb_q is stable around every
* ck_div rise. Its two latches have an always-on weak keeper (ck_div is slow). All latches are
* static, so a stopped clock holds its state. No reset: every node is rewritten within one ck
* period and one ck_div period.
* Devices: 40 (6 slvt, the rest rvt).
.subckt lq_bbpd d ck ck_div bb_q vdd vss
* standard inputs: one nfin=2 inverter on d and on ck (the load every replica output sees)
Nnd db d vss vss nmos_rvt l=20n nfin=2
Npd db d vdd vdd pmos_rvt l=20n nfin=2
Nnc ckb ck vss vss nmos_rvt l=20n nfin=2
Npc ckb ck vdd vdd pmos_rvt l=20n nfin=2
* clock phases cki (2 inversions) and c3 (3 inversions); 1 fin each, each drives 4 TG gates.
* The master closes when cki rises (its gate's p side off, the feedback's n side on). In the
* first, all-rvt version a 2-fin cki pmos moved the flip point by -4 ps, and ckb instead of c3
* on the master's n side put it at -8.5 ps (d had to come that much earlier than ck).
Nni cki ckb vss vss nmos_rvt l=20n nfin=1
Npi cki ckb vdd vdd pmos_rvt l=20n nfin=1
Nn3 c3 cki vss vss nmos_rvt l=20n nfin=1
Np3 c3 cki vdd vdd pmos_rvt l=20n nfin=1
* sampler master, transparent while ck is low (closes when c3 falls); 1-fin gates keep m light
Nmtn m c3 db vss nmos_rvt l=20n nfin=1
Nmtp m cki db vdd pmos_rvt l=20n nfin=1
Nmin mb m vss vss nmos_slvt l=20n nfin=1
Nmip mb m vdd vdd pmos_slvt l=20n nfin=1
* master feedback, on while ck is high; slvt, 4 fins set the flip point: measured after a 1 and
* after a 0 at -0.04/+0.42 ps (tt), +0.50/+1.13 (ss), -0.55/-0.19 (ff) at 4.4 GHz; 3 fins put it
* about 1.1 ps later (before the slave buffer)
Nmfn mf mb vss vss nmos_slvt l=20n nfin=4
Nmfp mf mb vdd vdd pmos_slvt l=20n nfin=4
Nmgn m cki mf vss nmos_slvt l=20n nfin=1
Nmgp m c3 mf vdd pmos_slvt l=20n nfin=1
* buffer mbx = NOT mb for the slave, so the slave's node, which holds the previous decision,
* does not share its charge with the master's loop when the slave opens
Nbxn mbx mb vss vss nmos_rvt l=20n nfin=1
Nbxp mbx mb vdd vdd pmos_rvt l=20n nfin=1
* sampler slave, transparent while ck is high; s = NOT d at the ck rise, sb = d
Nstn s cki mbx vss nmos_rvt l=20n nfin=1
Nstp s c3 mbx vdd pmos_rvt l=20n nfin=1
Nsin sb s vss vss nmos_rvt l=20n nfin=1
Nsip sb s vdd vdd pmos_rvt l=20n nfin=1
Nsfn sf sb vss vss nmos_rvt l=20n nfin=1
Nsfp sf sb vdd vdd pmos_rvt l=20n nfin=1
Nsgn s c3 sf vss nmos_rvt l=20n nfin=1
Nsgp s cki sf vdd pmos_rvt l=20n nfin=1
* ck_div complement; 1 fin drives the 4 gates of the recapture flop
Nnr cdb ck_div vss vss nmos_rvt l=20n nfin=1
Npr cdb ck_div vdd vdd pmos_rvt l=20n nfin=1
* recapture master, transparent while ck_div is high, reads sb (an inverter output)
Nrtn rm ck_div sb vss nmos_rvt l=20n nfin=1
Nrtp rm cdb sb vdd pmos_rvt l=20n nfin=1
Nrin rmb rm vss vss nmos_rvt l=20n nfin=1
Nrip rmb rm vdd vdd pmos_rvt l=20n nfin=1
* keeper: L=200n passes about a fifth of the current of the 1-fin gate and inverter it must yield to
Nrkn rm rmb vss vss nmos_rvt l=200n nfin=1
Nrkp rm rmb vdd vdd pmos_rvt l=200n nfin=1
* recapture slave, transparent while ck_div is low, reads rmb; same keeper. Its inverter is the
* output: 2 fins drive the logic's input (about 0.5 fF) plus wire
Nqtn rs cdb rmb vss nmos_rvt l=20n nfin=1
Nqtp rs ck_div rmb vdd pmos_rvt l=20n nfin=1
Nqin bb_q rs vss vss nmos_rvt l=20n nfin=2
Nqip bb_q rs vdd vdd pmos_rvt l=20n nfin=2
Nqkn rs bb_q vss vss nmos_rvt l=200n nfin=1
Nqkp rs bb_q vdd vdd pmos_rvt l=200n nfin=1
* wire load of every internal net
Cdb db 0 {cwire}
Cckb ckb 0 {cwire}
Ccki cki 0 {cwire}
Cc3 c3 0 {cwire}
Cm m 0 {cwire}
Cmb mb 0 {cwire}
Cmf mf 0 {cwire}
Cmbx mbx 0 {cwire}
Cs s 0 {cwire}
Csb sb 0 {cwire}
Csf sf 0 {cwire}
Ccdb cdb 0 {cwire}
Crm rm 0 {cwire}
Crmb rmb 0 {cwire}
Crs rs 0 {cwire}
.ends lq_bbpd
