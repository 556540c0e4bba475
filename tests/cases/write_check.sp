Write check: a cell holding 1 with BL held just above and just below the trip
* Transient with WL and BLB at VDD; BL sits at the two levels given by the
* parameters above and below, in two copies of the cell.

.param above=0.4
.param below=0.3

vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vabove bla 0 {above}
vbelow blb_low 0 {below}

xabove bla blb wl vdd vss wiscell_bitcell
xbelow blb_low blb wl vdd vss wiscell_bitcell

.ic v(xabove.q)={vdd} v(xabove.qb)=0 v(xbelow.q)={vdd} v(xbelow.qb)=0

.control
set num_threads=1
tran 10p 100n uic
let kept = v(xabove.q)[length(v(xabove.q)) - 1] - v(xabove.qb)[length(v(xabove.qb)) - 1]
let flipped = v(xbelow.q)[length(v(xbelow.q)) - 1] - v(xbelow.qb)[length(v(xbelow.qb)) - 1]
echo "kept_v = $&kept"
echo "flipped_v = $&flipped"
quit
.endc
.end
