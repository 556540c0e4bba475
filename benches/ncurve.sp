N-curve bench: current into Q of wiscell_bitcell swept with the cell intact

* No KLU: it gains nothing on this small DC sweep of one bitcell

.param q_step=1m
.csparam q_stepv={q_step}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}

xd bl bl wl vdd vss wiscell_bitcell
* Force Q
vq xd.q 0 dc 0

.nodeset v(xd.qb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option reltol=1e-5 vntol=1e-8

let low = -0.05
let high = supply + 0.05

* Start with WL low, Q forced low
alter vwl dc = 0
op
wrdata start.txt v(xd.q) v(xd.qb) v(vdd)

* The N-curve with WL high
alter vwl dc = $&supply
dc vq $&low $&high $&q_stepv
let into_q = -i(vq)
wrdata ncurve.txt v(xd.q) v(xd.qb) into_q
quit
.endc
.end
