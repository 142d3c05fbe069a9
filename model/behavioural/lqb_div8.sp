* lqb_div8: behavioural divide-by-8 (bench part, ports of cells/lq_div8.sp)
*
* ck_div, ld and strobe are periodic waves at the transistor divider's own phases, measured at
* the corner in the whole core with the same reference and reset: 50 % times of the first edges
* (tdiv, tdivf, tldf, tldr, tstr, tstrf), one period of ck_div (per8) and the edge time (tedge).
* The reference of the settling run keeps one frequency, so these phases hold for the whole
* run; ck and rst_n are loaded by the deck (the divider's standard input), not read here.
.subckt lqb_div8 ck rst_n ck_div ld strobe vdd vss tdiv=1n tdivf=2n tldf=1n tldr=2n tstr=1.5n
+ tstrf=1.7n per8=2n tedge=15p
Vud ud 0 pulse(0 1 {tdiv-tedge/2} {tedge} {tedge} {tdivf-tdiv-tedge} {per8})
Vul ul 0 pulse(1 0 {tldf-tedge/2} {tedge} {tedge} {tldr-tldf-tedge} {per8})
Vus us 0 pulse(0 1 {tstr-tedge/2} {tedge} {tedge} {tstrf-tstr-tedge} {per8})
Bdiv ck_div 0 V = v(vdd)*v(ud)
Bld ld 0 V = v(vdd)*v(ul)
Bstr strobe 0 V = v(vdd)*v(us)
.ends lqb_div8
