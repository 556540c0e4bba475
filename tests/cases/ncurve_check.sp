N-curve check: the cell's stable and trip points and its flip currents, by other circuits
* Two forced copies give the read butterfly, whose crossings are the points
* where the N-curve crosses zero. A current source into Q, swept up from the
* cell holding 0, flips it at SINM; one out of Q, swept up from the cell
* holding 1, flips it at WTI. WL and both bit-lines sit at VDD.

.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}

* Read butterfly
xa bl bl wl vdd vss wiscell_bitcell
xb bl bl wl vdd vss wiscell_bitcell
vqa xa.q 0 dc 0
vqbb xb.qb 0 dc 0

* Flip currents
xz bl bl wl vdd vss wiscell_bitcell
iz 0 xz.q dc 0
xo bl bl wl vdd vss wiscell_bitcell
io xo.q 0 dc 0

.nodeset v(xz.q)=0 v(xz.qb)={vdd} v(xo.q)={vdd} v(xo.qb)=0 v(xa.qb)={vdd} v(xb.q)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option reltol=1e-5 vntol=1e-8

let low = -0.05
let high = supply + 0.05
dc vqa $&low $&high 1m
wrdata butterfly_a.txt v(xa.q) v(xa.qb)
dc vqbb $&low $&high 1m
wrdata butterfly_b.txt v(xb.q) v(xb.qb)
dc iz 0 300u 0.2u
wrdata into_q.txt v(xz.q)
dc io 0 60u 0.05u
wrdata out_of_q.txt v(xo.q)
quit
.endc
.end
