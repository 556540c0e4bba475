Floating bit-line probe: how long BLB keeps its read level once nothing drives it
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ff
.param vdd=1.98
.option temp=125
.temp 125

vdd vdd 0 {vdd}

* Read of 1: BLB low at 0.55 V, pulled up by leakage through the off precharge pMOS and the
* access devices of the 15 other cells with QB high, drawn as one device 15 x 0.42 um wide
xpre up vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xax_up up 0 vdd 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18
cup up 0 25f

* Read of 0: BLB at VDD, pulled down by the same access devices with QB low
xax_down down 0 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.18
cdown down 0 25f

.ic v(up)=0.55 v(down)={vdd}

.control
set num_threads=1
tran 2n 10u uic
* Time for BLB to move 100 mV
meas tran rise_100mv_s when v(up)=0.65
meas tran fall_100mv_s when v(down)=1.88
meas tran down_at_10us find v(down) at=10u
meas tran up_at_10us find v(up) at=10u
quit
.endc
.end
