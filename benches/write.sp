Write bench: write trip of wiscell_bitcell by a DC sweep of BL

* No KLU: it slows this small DC sweep of one bitcell

.param bl_step=1m
.csparam bl_stepv={bl_step}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

xd bl blb wl vdd vss wiscell_bitcell

* Set the cell to 1
.nodeset v(xd.q)={vdd} v(xd.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option reltol=1e-5 vntol=1e-8

* Start with WL low, the cell holding 1
alter vwl dc = 0
op
wrdata start.txt v(xd.q) v(xd.qb) v(vdd)

* Sweep BL down with WL high
alter vwl dc = $&supply
let step = -bl_stepv
dc vbl $&supply 0 $&step
wrdata write.txt v(bl) v(xd.q) v(xd.qb)
quit
.endc
.end
