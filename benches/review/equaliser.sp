Equaliser probe: a lone pMOS against a pMOS with an nMOS beside it
* Run at ss, 1.62 V, -40 C, where the devices are slowest near mid-rail
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.param vdd=1.62
.option temp=-40
.temp -40

vdd vdd 0 {vdd}
veqb eqb 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
veq eq 0 pwl(0 0 0.1n 0 0.15n {vdd})

* Lone pMOS, 1 um wide
xp1 bla eqb blba vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
cbla bla 0 25f
cblba blba 0 25f

* The same pMOS with a 1 um nMOS driven by the inverted control
xp2 blb eqb blbb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn2 blb eq blbb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
cblb blb 0 25f
cblbb blbb 0 25f

* BL at 0 V and BLB at VDD
.ic v(bla)=0 v(blba)={vdd} v(blb)=0 v(blbb)={vdd}

.control
set num_threads=1
tran 5p 20n uic
meas tran lone_bl_2ns find v(bla) at=2n
meas tran lone_blb_2ns find v(blba) at=2n
meas tran lone_bl_20ns find v(bla) at=20n
meas tran lone_blb_20ns find v(blba) at=20n
meas tran pair_bl_2ns find v(blb) at=2n
meas tran pair_blb_2ns find v(blbb) at=2n
quit
.endc
.end
