Hold butterfly: the two curves of wiscell_bitcell in hold at the supply given
* WL at VSS and both bit-lines at the supply. Copy A has Q forced, copy B QB.

.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0

xa vdd vdd wl vdd vss wiscell_bitcell
xb vdd vdd wl vdd vss wiscell_bitcell
vqa xa.q 0 dc 0
vqbb xb.qb 0 dc 0

.nodeset v(xa.qb)={vdd} v(xb.q)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option reltol=1e-5 vntol=1e-8

let low = -0.05
let high = supply + 0.05
let step = supply / 2000
dc vqa $&low $&high $&step
wrdata hold_a.txt v(xa.q) v(xa.qb)
dc vqbb $&low $&high $&step
wrdata hold_b.txt v(xb.q) v(xb.qb)
quit
.endc
.end
