Short precharge probe: a read that follows a write after too short a PRE_B pulse
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/spice/wiscell_bitcell.spice"
.param vdd=1.8
.param pw=0.05n
.temp 27

vdd vdd 0 {vdd}
vss vss 0 0
vpreb preb 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0 {0.12n+pw} 0 {0.14n+pw} {vdd})
vwl wl 0 pwl(0 0 {0.2n+pw} 0 {0.25n+pw} {vdd} {2.25n+pw} {vdd} {2.3n+pw} 0)

xpre_bl bl preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpre_blb blb preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
cbl bl 0 25f
cblb blb 0 25f
xdut bl blb wl vdd vss wiscell_bitcell

* The lines as a write of 0 leaves them, the cell holding 1
.ic v(bl)=0 v(blb)={vdd} v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
* BL as WL rises through VDD/2, and Q after WL has fallen, for a 0.05 ns PRE_B pulse
tran 2p 4n uic
meas tran q_after_short find v(xdut.q) at=3.5n
meas tran bl_at_wl_short find v(bl) at=0.275n
* The same for a 1 ns PRE_B pulse
alterparam pw=1n
reset
tran 2p 5n uic
meas tran q_after_long find v(xdut.q) at=4.5n
meas tran bl_at_wl_long find v(bl) at=1.225n
quit
.endc
.end
