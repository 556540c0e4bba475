Read bench: precharge reads of the column slice, each after a write of the opposite value

* KLU solves the extracted column about 2.6 times faster here, with the same figures
.option klu

* Edge and steps
.param edge=40p
* Every figure at 20 ps is within 1 % (or 1 ps, 1 mV) of a run at 2 ps, at all 21 corners
.param max_step=20p
.param sense_step=0.5m

* The bench's own cycle and word-line window, for its reads into 5 fF; the views publish their own minimum
* widths and separations, found by make timing at DOUT's max_capacitance
.param lead=0.2n
.param cycle=5n
.param separation=0.3n
.param wl_high=2n

* Controls around the word-line
.param setup=0.2n
.param we_hold=0.1n
.param drb_delay=0.5n
.param drb_hold=0.1n
.param preb_after=0.2n

* Value read, 1 or 0
.param stored=1

* DOUT load: the specification's 5 fF; make timing sweeps it to find max_capacitance
.param dout_load=5f

.csparam supply={vdd}
.csparam max_stepv={max_step}
.csparam sense_stepv={sense_step}
.csparam half={vdd/2}
.csparam cyclev={cycle}

vdd vdd 0 {vdd}
vss vss 0 0
vzero zero 0 0

* PRE_B rises at the start of every cycle
vpreb pre_b 0 pulse(0 {vdd} {lead - edge/2} {edge} {edge} {separation + wl_high + preb_after - edge} {cycle})
veqb eq_b 0 {vdd}
* DR_B falls in the read cycles 1 and 3
vdrb dr_b 0 pulse({vdd} 0 {lead + cycle + separation + drb_delay - edge/2} {edge} {edge} {wl_high - drb_delay + drb_hold - edge} {2*cycle})
* Writes of the opposite value in cycles 0 and 2
vwe we 0 pulse(0 {vdd} {lead + separation - setup - edge/2} {edge} {edge} {setup + wl_high + we_hold - edge} {2*cycle})
vdin din 0 pulse(0 {vdd*(1-stored)} {lead + separation - setup - edge/2} {edge} {edge} {setup + wl_high + we_hold - edge} {2*cycle})
* Word-lines of rows 14, 15, 1 and 0, one a cycle
vwl14 wl14 0 pulse(0 {vdd} {lead + separation - edge/2} {edge} {edge} {wl_high - edge} {100*cycle})
vwl15 wl15 0 pulse(0 {vdd} {lead + cycle + separation - edge/2} {edge} {edge} {wl_high - edge} {100*cycle})
vwl1 wl1 0 pulse(0 {vdd} {lead + 2*cycle + separation - edge/2} {edge} {edge} {wl_high - edge} {100*cycle})
vwl0 wl0 0 pulse(0 {vdd} {lead + 3*cycle + separation - edge/2} {edge} {edge} {wl_high - edge} {100*cycle})

xdut wl0 wl1 zero zero zero zero zero zero zero zero zero zero zero zero wl14 wl15 pre_b eq_b dr_b we din dout bl blb vdd vss wiscell_column16
cdout dout 0 {dout_load}

* Find the threshold on a lone sense inverter with the column's devices, because a DC sweep
* of the whole extracted column is slow
vsense sense_in 0 {vdd}
xsense sense_in sense_out vdd vss vss vss wiscell_sense_inverter
csense sense_out 0 5f

* Set every cell by the top cell's Q and QB labels (XR15_Q is the schematic's xr15.q)
.ic v(xdut.xr0.q)={vdd*stored} v(xdut.xr0.qb)={vdd*(1-stored)} v(xdut.xr1.q)={vdd*(1-stored)} v(xdut.xr1.qb)={vdd*stored} v(xdut.xr2.q)={vdd*(1-stored)} v(xdut.xr2.qb)={vdd*stored} v(xdut.xr3.q)={vdd*(1-stored)} v(xdut.xr3.qb)={vdd*stored}
.ic v(xdut.xr4.q)={vdd*(1-stored)} v(xdut.xr4.qb)={vdd*stored} v(xdut.xr5.q)={vdd*(1-stored)} v(xdut.xr5.qb)={vdd*stored} v(xdut.xr6.q)={vdd*(1-stored)} v(xdut.xr6.qb)={vdd*stored} v(xdut.xr7.q)={vdd*(1-stored)} v(xdut.xr7.qb)={vdd*stored}
.ic v(xdut.xr8.q)={vdd*(1-stored)} v(xdut.xr8.qb)={vdd*stored} v(xdut.xr9.q)={vdd*(1-stored)} v(xdut.xr9.qb)={vdd*stored} v(xdut.xr10.q)={vdd*(1-stored)} v(xdut.xr10.qb)={vdd*stored} v(xdut.xr11.q)={vdd*(1-stored)} v(xdut.xr11.qb)={vdd*stored}
.ic v(xdut.xr12.q)={vdd*(1-stored)} v(xdut.xr12.qb)={vdd*stored} v(xdut.xr13.q)={vdd*(1-stored)} v(xdut.xr13.qb)={vdd*stored} v(xdut.xr14.q)={vdd*(1-stored)} v(xdut.xr14.qb)={vdd*stored} v(xdut.xr15.q)={vdd*stored} v(xdut.xr15.qb)={vdd*(1-stored)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Sweep the sense inverter in 20 mV steps, then in sense_step steps within 20 mV of its crossing
dc vsense 0 $&supply 20m
wrdata sense_coarse.txt v(sense_in) v(sense_out) v(vdd)
meas dc coarse when v(sense_out)=$&half
let low = coarse - 0.02
let high = coarse + 0.02
dc vsense $&low $&high $&sense_stepv
wrdata sense_fine.txt v(sense_in) v(sense_out) v(vdd)

* Reads of a stored 1
tran 5p 20.15n 0 $&max_stepv
wrdata read_one.txt v(vdd) v(pre_b) v(dr_b) v(we) v(din) v(wl14) v(wl15) v(wl1) v(wl0) v(bl) v(blb) v(dout)
wrdata cells_one.txt v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)

* Reads of a stored 0
alterparam stored=0
reset
tran 5p 20.15n 0 $&max_stepv
wrdata read_zero.txt v(vdd) v(pre_b) v(dr_b) v(we) v(din) v(wl14) v(wl15) v(wl1) v(wl0) v(bl) v(blb) v(dout)
wrdata cells_zero.txt v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)
quit
.endc
.end
