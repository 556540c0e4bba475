Pull-up bench: back-to-back pull-up reads of the column slice, the precharge off throughout

* KLU solves the extracted column about 2.6 times faster here, with the same figures
.option klu

* Edge and step
.param edge=40p
* Every figure at 20 ps is within 1 % (or 1 ps, 1 mV) of a run at 2 ps, at all 21 corners
.param max_step=20p

* Cycle and equaliser window
.param lead=0.2n
.param cycle=5n
.param eq_low=1n

* Word-line and DR_B
.param eq_to_wl=0.1n
.param wl_high=2n
.param pullup_drb_delay=0.3n
.param drb_hold=0.1n

.csparam supply={vdd}
.csparam max_stepv={max_step}

vdd vdd 0 {vdd}
vss vss 0 0
vzero zero 0 0

vpreb pre_b 0 {vdd}
veqb eq_b 0 pulse({vdd} 0 {lead - edge/2} {edge} {edge} {eq_low - edge} {cycle})
vdrb dr_b 0 pulse({vdd} 0 {lead + eq_low + eq_to_wl + pullup_drb_delay - edge/2} {edge} {edge} {wl_high - pullup_drb_delay + drb_hold - edge} {cycle})
vwe we 0 0
vdin din 0 0
* Row 15 is read in cycles 0 and 2, row 0 in cycles 1 and 3
vwl15 wl15 0 pulse(0 {vdd} {lead + eq_low + eq_to_wl - edge/2} {edge} {edge} {wl_high - edge} {2*cycle})
vwl0 wl0 0 pulse(0 {vdd} {lead + cycle + eq_low + eq_to_wl - edge/2} {edge} {edge} {wl_high - edge} {2*cycle})

xdut wl0 zero zero zero zero zero zero zero zero zero zero zero zero zero zero wl15 pre_b eq_b dr_b we din dout bl blb vdd vss wiscell_column16
cdout dout 0 5f

* The lines as a read of 0 leaves them
.ic v(bl)=0 v(blb)={vdd}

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
wrdata pullup.txt v(vdd) v(eq_b) v(dr_b) v(wl15) v(wl0) v(bl) v(blb) v(dout)
wrdata cells.txt v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)
quit
.endc
.end
