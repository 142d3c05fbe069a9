* lq_obuf: output buffer with a glitch-free enable, retimed on its own clock (ASAP7, hand-written).
* out = in AND en into 10 fF. en is oe passed by two static latches clocked by in itself:
*   L1 transparent while in is high (it closes two to three gate delays after an in fall),
*   L2 transparent while in is low, fed from L1 through a buffer: en changes only while in is
*   low (the latch that a clock gate needs).
* The gate is a NAND of b (in after two inversions) and en, then the output inverter: both out
* edges come from the same tap b, so the enable sets no edge and the in-to-out delay does not
* depend on oe timing.
* Why glitch-free: after an in fall, L2 opens when a rises, and en moves only after L2's gate and
* the slow en inverter, later than b's fall blocks the NAND. Around an in rise en cannot move:
* L2 closes as b rises, and L1, whose output L2 reads, opens only then (n side on b). A sample
* of oe taken as L1 closes has the low half period to resolve in L1's own loop (L2 reads a
* buffer, not L1's nodes) before b opens the NAND.
* Two identical instances give out0 and out90.
* Measured (bench_obuf, 4 GHz, 10 fF): 10-90 % rise/fall 9.8/10.1 ps at tt, 14.4/14.1 at ss,
* 7.1/7.6 at ff; in to out 23.9/26.1 ps (rise/fall) at tt, 30.5/33.3 ss, 19.5/21.3 ff; duty
* error +0.87 % (tt), +1.10 (ss), +0.74 (ff) with this bench's driver (the duty is trimmed in
* the core, see the output inverter); with oe toggling at 32 phases, at 32 phases 1.25 ps apart
* across the capture instant and at 0.01 ps from it, every out pulse was full (least high time
* 126.7 ps) and none was a runt.
* Mismatch: every device takes its own threshold offset, whatever its fins, so the timing path
* (a, b, the gate and the output inverter) is matched by overdrive: every stage after the
* standard input is slvt (about 1.45 times rvt's current a fin at ss, with 0.12 V less
* threshold), so each stage is faster and its current less sensitive to an offset. One buffer
* at ss, 4.4 GHz, behind lq_inbuf's ck_o, each timing device at +10 mV in turn: root sum 0.68 ps
* on the out rise and 0.61 ps on the fall (all rvt: 0.87 and 0.87); at tt 0.46 and 0.43 (0.60
* and 0.60). The standard input's own nmos and pmos give 0.57 and 0.45 ps of that at ss: they
* switch while their input still ramps, so their share is the offset over the input's slope,
* which the replica and segment outputs set, and it barely moves with a's load. The enable
* latches carry no edge (under 0.01 ps a device).
* Devices: 30 (13 of them slvt, the rest rvt).
.subckt lq_obuf in oe out vdd vss
* standard input: one nfin=2 inverter (the load every replica output and segment sees)
Nna a in vss vss nmos_rvt l=20n nfin=2
Npa a in vdd vdd pmos_rvt l=20n nfin=2
* b: drives the NAND's b side (17 fins), c and four latch gates; slvt and 3 fins keep a's load
* small (4 fins: the standard input's offsets moved the edge 0.59 / 0.47 ps, 2 fins 0.56 /
* 0.42 but b's own share grew)
Nnb b a vss vss nmos_slvt l=20n nfin=3
Npb b a vdd vdd pmos_slvt l=20n nfin=3
* c: only two latch gates; 1 fin
Nnc c b vss vss nmos_rvt l=20n nfin=1
Npc c b vdd vdd pmos_rvt l=20n nfin=1
* L1: transparent while in is high (n side b, p side c); 1-fin static latch, oe is a slow level.
* Its loop (two inverters and the feedback gate) is slvt: at ss its metastable point (vdd/2,
* 0.33 V) sits near the rvt threshold: with rvt (and L2 on L1's node) a sample 0.01 ps from the
* capture boundary was still unresolved at the next in rise (loop time constant about 20 ps,
* read off the waveform). With slvt, samples 0.16 and 0.01 ps from the boundary settled 57 and
* 70 ps after the in fall (about 5 ps a factor e), against about 100 ps before en must be still.
Nt1n n1 b oe vss nmos_rvt l=20n nfin=1
Nt1p n1 c oe vdd pmos_rvt l=20n nfin=1
Ni1n n1b n1 vss vss nmos_slvt l=20n nfin=1
Ni1p n1b n1 vdd vdd pmos_slvt l=20n nfin=1
Nf1n n1f n1b vss vss nmos_slvt l=20n nfin=1
Nf1p n1f n1b vdd vdd pmos_slvt l=20n nfin=1
Ng1n n1 c n1f vss nmos_slvt l=20n nfin=1
Ng1p n1 b n1f vdd pmos_slvt l=20n nfin=1
* buffer n1x = NOT n1 for L2, so L1's loop carries only this gate, not L2's gate and node
Nbxn n1x n1 vss vss nmos_rvt l=20n nfin=1
Nbxp n1x n1 vdd vdd pmos_rvt l=20n nfin=1
* L2: transparent while in is low (n side a, p side b), reads n1x; n2 = NOT oe
Nt2n n2 a n1x vss nmos_rvt l=20n nfin=1
Nt2p n2 b n1x vdd pmos_rvt l=20n nfin=1
Nf2n n2f en vss vss nmos_rvt l=20n nfin=1
Nf2p n2f en vdd vdd pmos_rvt l=20n nfin=1
Ng2n n2 b n2f vss nmos_rvt l=20n nfin=1
Ng2p n2 a n2f vdd pmos_rvt l=20n nfin=1
* en = NOT n2; 1 fin into the NAND's 15 fins of en gate: slow on purpose, en must come after b
Nien en n2 vss vss nmos_rvt l=20n nfin=1
Niep en n2 vdd vdd pmos_rvt l=20n nfin=1
* gate: g = NAND(b, en); b's nmos next to g; en's pmos is 1 fin (en moves only while b is low).
* 10 slvt nmos on b and 7 slvt pmos drive the 46 fins of the output inverter. The en nmos is
* the stack's foot, held on while the output runs: 14 fins keep ge near vss, so the edge's
* offset is b's nmos alone (the foot moves the rise 0.02 ps at 10 mV).
Nngb g b ge vss nmos_slvt l=20n nfin=10
Nnge ge en vss vss nmos_slvt l=20n nfin=14
Npgb g b vdd vdd pmos_slvt l=20n nfin=7
Npge g en vdd vdd pmos_rvt l=20n nfin=1
* output inverter into 10 fF, slvt. The n/p split trims the duty: in the core (outpath_duty,
* 4.4 GHz) 23n gave out0 49.84 / 49.23 / 50.17 % at tt / ss / ff, out0 less ck_s -0.12 /
* -0.51 / +0.02 %; 20n moves out's fall less rise delay by +0.7 / +1.1 ps at tt / ss (behind
* lq_inbuf's ck_o, one edge)
Nno out g vss vss nmos_slvt l=20n nfin=20
Npo out g vdd vdd pmos_slvt l=20n nfin=26
* wire load of every internal net
Ca a 0 {cwire}
Cb b 0 {cwire}
Cc c 0 {cwire}
Cn1 n1 0 {cwire}
Cn1b n1b 0 {cwire}
Cn1f n1f 0 {cwire}
Cn1x n1x 0 {cwire}
Cn2 n2 0 {cwire}
Cn2f n2f 0 {cwire}
Cen en 0 {cwire}
Cg g 0 {cwire}
Cge ge 0 {cwire}
.ends lq_obuf
