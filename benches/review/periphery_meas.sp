Periphery bench measured by ngspice: a second measurement of the periphery bench's figures
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8
.include build/spice/wiscell_bitcell.spice
.include build/spice/wiscell_sense_inverter.spice
.include build/spice/wiscell_write_driver.spice
.include build/spice/wiscell_precharge.spice
.include build/spice/wiscell_bitline_pullup.spice

vdd vdd 0 {vdd}
vss vss 0 0

* Sense inverter alone, BLB falling from VDD to 0 in 1 ns
vsense sense_blb 0 dc {vdd} pwl(0 {vdd} 0.2n {vdd} 1.2n 0)
xsense sense_blb sense_dout vdd vss vss vss wiscell_sense_inverter
csense sense_dout 0 5f

* Pull-up with DR_B low, BL at 0 V and BLB at VDD - 0.3 V
vbl_on bl_on 0 0
vblb_on blb_on 0 {vdd - 0.3}
xpullup_on bl_on blb_on vss vdd vss wiscell_bitline_pullup

* Pull-up with DR_B high and both lines at 0 V, on its own supply
vdd_leak vdd_leak 0 {vdd}
vbl_off bl_off 0 0
vblb_off blb_off 0 0
xpullup_off bl_off blb_off vdd vdd_leak vss wiscell_bitline_pullup

* Column zero: write 0 with row 0's WL high, then precharge BL
vwl_zero wl_zero 0 pwl(0 0 0.1n 0 0.15n {vdd} 1.5n {vdd} 1.55n 0)
vwe_zero we_zero 0 pwl(0 0 0.15n 0 0.2n {vdd} 1.6n {vdd} 1.65n 0)
vdin_zero din_zero 0 0
vpreb_zero preb_zero 0 pwl(0 {vdd} 1.8n {vdd} 1.85n 0)
xdriver_zero bl_zero blb_zero we_zero din_zero vdd vss wiscell_write_driver
xprecharge_zero bl_zero blb_zero preb_zero vdd vdd vss wiscell_precharge
xpullup_zero bl_zero blb_zero vdd vdd vss wiscell_bitline_pullup
xsense_zero blb_zero dout_zero vdd vss bl_zero din_zero wiscell_sense_inverter
cdout_zero dout_zero 0 5f
cbl_zero bl_zero 0 20f
cblb_zero blb_zero 0 20f

* Column one: write 1 with row 0's WL high, then precharge BLB
vwl_one wl_one 0 pwl(0 0 0.1n 0 0.15n {vdd} 1.5n {vdd} 1.55n 0)
vwe_one we_one 0 pwl(0 0 0.15n 0 0.2n {vdd} 1.6n {vdd} 1.65n 0)
vdin_one din_one 0 {vdd}
vpreb_one preb_one 0 pwl(0 {vdd} 1.8n {vdd} 1.85n 0)
xdriver_one bl_one blb_one we_one din_one vdd vss wiscell_write_driver
xprecharge_one bl_one blb_one preb_one vdd vdd vss wiscell_precharge
xpullup_one bl_one blb_one vdd vdd vss wiscell_bitline_pullup
xsense_one blb_one dout_one vdd vss bl_one din_one wiscell_sense_inverter
cdout_one dout_one 0 5f
cbl_one bl_one 0 20f
cblb_one blb_one 0 20f

* Column equal: EQ_B low for 1 ns with the precharge, driver and pull-up off
veqb_equal eqb_equal 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 1.1n 0 1.15n {vdd})
xdriver_equal bl_equal blb_equal vss vss vdd vss wiscell_write_driver
xprecharge_equal bl_equal blb_equal vdd eqb_equal vdd vss wiscell_precharge
xpullup_equal bl_equal blb_equal vdd vdd vss wiscell_bitline_pullup
xsense_equal blb_equal dout_equal vdd vss bl_equal vss wiscell_sense_inverter
cdout_equal dout_equal 0 5f
cbl_equal bl_equal 0 20f
cblb_equal blb_equal 0 20f

* Bitcells, row 0 of the written columns on WL
xzero0 bl_zero blb_zero wl_zero vdd vss wiscell_bitcell
xzero1 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero2 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero3 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero4 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero5 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero6 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero7 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero8 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero9 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero10 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero11 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero12 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero13 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero14 bl_zero blb_zero vss vdd vss wiscell_bitcell
xzero15 bl_zero blb_zero vss vdd vss wiscell_bitcell

xone0 bl_one blb_one wl_one vdd vss wiscell_bitcell
xone1 bl_one blb_one vss vdd vss wiscell_bitcell
xone2 bl_one blb_one vss vdd vss wiscell_bitcell
xone3 bl_one blb_one vss vdd vss wiscell_bitcell
xone4 bl_one blb_one vss vdd vss wiscell_bitcell
xone5 bl_one blb_one vss vdd vss wiscell_bitcell
xone6 bl_one blb_one vss vdd vss wiscell_bitcell
xone7 bl_one blb_one vss vdd vss wiscell_bitcell
xone8 bl_one blb_one vss vdd vss wiscell_bitcell
xone9 bl_one blb_one vss vdd vss wiscell_bitcell
xone10 bl_one blb_one vss vdd vss wiscell_bitcell
xone11 bl_one blb_one vss vdd vss wiscell_bitcell
xone12 bl_one blb_one vss vdd vss wiscell_bitcell
xone13 bl_one blb_one vss vdd vss wiscell_bitcell
xone14 bl_one blb_one vss vdd vss wiscell_bitcell
xone15 bl_one blb_one vss vdd vss wiscell_bitcell

xequal0 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal1 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal2 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal3 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal4 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal5 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal6 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal7 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal8 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal9 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal10 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal11 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal12 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal13 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal14 bl_equal blb_equal vss vdd vss wiscell_bitcell
xequal15 bl_equal blb_equal vss vdd vss wiscell_bitcell

* Start the lines with the precharge off
.ic v(bl_zero)={vdd} v(blb_zero)={vdd} v(bl_one)={vdd} v(blb_one)={vdd}
.ic v(bl_equal)=0 v(blb_equal)={vdd}

* Set every cell. The rows off the word-line hold the value that leaks into the line that the
* driver pulls low.
.ic v(xzero0.q)={vdd} v(xzero0.qb)=0 v(xzero1.q)={vdd} v(xzero1.qb)=0 v(xzero2.q)={vdd} v(xzero2.qb)=0 v(xzero3.q)={vdd} v(xzero3.qb)=0
.ic v(xzero4.q)={vdd} v(xzero4.qb)=0 v(xzero5.q)={vdd} v(xzero5.qb)=0 v(xzero6.q)={vdd} v(xzero6.qb)=0 v(xzero7.q)={vdd} v(xzero7.qb)=0
.ic v(xzero8.q)={vdd} v(xzero8.qb)=0 v(xzero9.q)={vdd} v(xzero9.qb)=0 v(xzero10.q)={vdd} v(xzero10.qb)=0 v(xzero11.q)={vdd} v(xzero11.qb)=0
.ic v(xzero12.q)={vdd} v(xzero12.qb)=0 v(xzero13.q)={vdd} v(xzero13.qb)=0 v(xzero14.q)={vdd} v(xzero14.qb)=0 v(xzero15.q)={vdd} v(xzero15.qb)=0

.ic v(xone0.q)=0 v(xone0.qb)={vdd} v(xone1.q)=0 v(xone1.qb)={vdd} v(xone2.q)=0 v(xone2.qb)={vdd} v(xone3.q)=0 v(xone3.qb)={vdd}
.ic v(xone4.q)=0 v(xone4.qb)={vdd} v(xone5.q)=0 v(xone5.qb)={vdd} v(xone6.q)=0 v(xone6.qb)={vdd} v(xone7.q)=0 v(xone7.qb)={vdd}
.ic v(xone8.q)=0 v(xone8.qb)={vdd} v(xone9.q)=0 v(xone9.qb)={vdd} v(xone10.q)=0 v(xone10.qb)={vdd} v(xone11.q)=0 v(xone11.qb)={vdd}
.ic v(xone12.q)=0 v(xone12.qb)={vdd} v(xone13.q)=0 v(xone13.qb)={vdd} v(xone14.q)=0 v(xone14.qb)={vdd} v(xone15.q)=0 v(xone15.qb)={vdd}

.ic v(xequal0.q)={vdd} v(xequal0.qb)=0 v(xequal1.q)={vdd} v(xequal1.qb)=0 v(xequal2.q)={vdd} v(xequal2.qb)=0 v(xequal3.q)={vdd} v(xequal3.qb)=0
.ic v(xequal4.q)={vdd} v(xequal4.qb)=0 v(xequal5.q)={vdd} v(xequal5.qb)=0 v(xequal6.q)={vdd} v(xequal6.qb)=0 v(xequal7.q)={vdd} v(xequal7.qb)=0
.ic v(xequal8.q)={vdd} v(xequal8.qb)=0 v(xequal9.q)={vdd} v(xequal9.qb)=0 v(xequal10.q)={vdd} v(xequal10.qb)=0 v(xequal11.q)={vdd} v(xequal11.qb)=0
.ic v(xequal12.q)={vdd} v(xequal12.qb)=0 v(xequal13.q)={vdd} v(xequal13.qb)=0 v(xequal14.q)={vdd} v(xequal14.qb)=0 v(xequal15.q)={vdd} v(xequal15.qb)=0

.control
set num_threads=1
dc vsense 0 1.8 2m
meas dc sense_threshold_v find v(sense_blb) when v(sense_dout)=0.9

tran 5p 3.5n 0 5p
* Trigger at the threshold found by the sweep above, written out because meas takes no vector here
meas tran sense_rise_s trig v(sense_blb) val=0.73851 fall=1 targ v(sense_dout) val=0.9 rise=1
meas tran fall_zero_s trig v(we_zero) val=0.9 rise=1 targ v(bl_zero) val=0.1 fall=1
meas tran fall_one_s trig v(we_one) val=0.9 rise=1 targ v(blb_one) val=0.1 fall=1
meas tran restore_zero_s trig v(preb_zero) val=0.9 fall=1 targ v(bl_zero) val=1.7 rise=1
meas tran restore_one_s trig v(preb_one) val=0.9 fall=1 targ v(blb_one) val=1.7 rise=1
meas tran eq_close when v(eqb_equal)=0.9 rise=1
meas tran bl_close find v(bl_equal) at=eq_close
meas tran blb_close find v(blb_equal) at=eq_close
meas tran pullup_a find i(vblb_on) at=3.5n
meas tran leak_a find i(vdd_leak) at=3.5n
quit
.endc
.end
