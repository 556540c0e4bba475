Energy bench: supply and control energy of the precharge read and of the pull-up read

* KLU solves the extracted column about 2.6 times faster here, with the same figures
.option klu

* Edge and step
.param edge=40p
* Every figure at 20 ps is within 1 % (or 1 ps, 1 mV) of a run at 2 ps, at all 21 corners
.param max_step=20p

* Cycle and word-line window
.param lead=0.2n
.param cycle=5n
.param separation=0.3n
.param wl_high=2n

* Controls of the precharge read
.param setup=0.2n
.param we_hold=0.1n
.param drb_delay=0.5n
.param drb_hold=0.1n
.param preb_after=0.2n

* Controls of the pull-up read
.param eq_low=1n
.param eq_to_wl=0.1n
.param pullup_drb_delay=0.3n

* Read, 0 for precharge or 1 for pull-up
.param pullup=0

.csparam supply={vdd}
.csparam max_stepv={max_step}

vdd vdd 0 {vdd}
vss vss 0 0
vzero zero 0 0

* PRE_B pulses in the precharge reads and EQ_B in the pull-up reads. The other source pulses
* between equal levels, so it stays high.
vpreb pre_b 0 pulse({vdd*pullup} {vdd} {lead - edge/2} {edge} {edge} {separation + wl_high + preb_after - edge} {cycle})
veqb eq_b 0 pulse({vdd} {vdd*(1-pullup)} {lead - edge/2} {edge} {edge} {eq_low - edge} {cycle})
* DR_B in cycles 1 and 3 of the precharge reads, and in every pull-up read
vdrb dr_b 0 pulse({vdd} 0 {pullup ? lead + eq_low + eq_to_wl + pullup_drb_delay - edge/2 : lead + cycle + separation + drb_delay - edge/2} {edge} {edge} {pullup ? wl_high - pullup_drb_delay + drb_hold - edge : wl_high - drb_delay + drb_hold - edge} {pullup ? cycle : 2*cycle})
* Writes of 0 into row 14 and of 1 into row 1, in cycles 0 and 2 of the precharge reads
vwe we 0 pulse(0 {vdd*(1-pullup)} {lead + separation - setup - edge/2} {edge} {edge} {setup + wl_high + we_hold - edge} {2*cycle})
vdin din 0 pulse(0 {vdd*(1-pullup)} {lead + 2*cycle + separation - setup - edge/2} {edge} {edge} {setup + wl_high + we_hold - edge} {100*cycle})
vwl14 wl14 0 pulse(0 {vdd*(1-pullup)} {lead + separation - edge/2} {edge} {edge} {wl_high - edge} {100*cycle})
vwl1 wl1 0 pulse(0 {vdd*(1-pullup)} {lead + 2*cycle + separation - edge/2} {edge} {edge} {wl_high - edge} {100*cycle})
* Reads of row 15 in cycle 1, or in cycles 0 and 2 of the pull-up reads
vwl15 wl15 0 pulse(0 {vdd} {pullup ? lead + eq_low + eq_to_wl - edge/2 : lead + cycle + separation - edge/2} {edge} {edge} {wl_high - edge} {pullup ? 2*cycle : 100*cycle})
* Reads of row 0 in cycle 3, or in cycles 1 and 3 of the pull-up reads
vwl0 wl0 0 pulse(0 {vdd} {pullup ? lead + cycle + eq_low + eq_to_wl - edge/2 : lead + 3*cycle + separation - edge/2} {edge} {edge} {wl_high - edge} {2*cycle})

xdut wl0 wl1 zero zero zero zero zero zero zero zero zero zero zero zero wl14 wl15 pre_b eq_b dr_b we din dout bl blb vdd vss wiscell_column16
cdout dout 0 5f

* The lines precharged, or as a read of 0 leaves them
.ic v(bl)={vdd*(1-pullup)} v(blb)={vdd}

* Set every cell by the top cell's Q and QB labels (XR15_Q is the schematic's xr15.q)
.ic v(xdut.xr0.q)=0 v(xdut.xr0.qb)={vdd} v(xdut.xr1.q)={vdd} v(xdut.xr1.qb)=0 v(xdut.xr2.q)=0 v(xdut.xr2.qb)={vdd} v(xdut.xr3.q)={vdd} v(xdut.xr3.qb)=0
.ic v(xdut.xr4.q)=0 v(xdut.xr4.qb)={vdd} v(xdut.xr5.q)={vdd} v(xdut.xr5.qb)=0 v(xdut.xr6.q)=0 v(xdut.xr6.qb)={vdd} v(xdut.xr7.q)={vdd} v(xdut.xr7.qb)=0
.ic v(xdut.xr8.q)=0 v(xdut.xr8.qb)={vdd} v(xdut.xr9.q)={vdd} v(xdut.xr9.qb)=0 v(xdut.xr10.q)=0 v(xdut.xr10.qb)={vdd} v(xdut.xr11.q)={vdd} v(xdut.xr11.qb)=0
.ic v(xdut.xr12.q)=0 v(xdut.xr12.qb)={vdd} v(xdut.xr13.q)={vdd} v(xdut.xr13.qb)=0 v(xdut.xr14.q)=0 v(xdut.xr14.qb)={vdd} v(xdut.xr15.q)={vdd} v(xdut.xr15.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 5p 20.15n 0 $&max_stepv
wrdata precharge.txt v(vdd) i(vdd) v(pre_b) i(vpreb) v(eq_b) i(veqb) v(dr_b) i(vdrb) v(we) i(vwe) v(din) i(vdin) v(wl14) i(vwl14) v(wl1) i(vwl1) v(wl15) i(vwl15) v(wl0) i(vwl0) v(bl) v(blb) v(dout)
wrdata precharge_cells.txt v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)

alterparam pullup=1
reset
tran 5p 20.15n 0 $&max_stepv
wrdata pullup.txt v(vdd) i(vdd) v(pre_b) i(vpreb) v(eq_b) i(veqb) v(dr_b) i(vdrb) v(we) i(vwe) v(din) i(vdin) v(wl14) i(vwl14) v(wl1) i(vwl1) v(wl15) i(vwl15) v(wl0) i(vwl0) v(bl) v(blb) v(dout)
wrdata pullup_cells.txt v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)
quit
.endc
.end
