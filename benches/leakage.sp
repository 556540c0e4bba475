Leakage bench: supply current of the idle column slice

* No KLU: it gains nothing measurable on these six operating points

* Cell pattern and DIN
.param even=1
.param odd=1
.param din_level=0

* Supplies and standby controls, the precharge on
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vpreb pre_b 0 0
veqb eq_b 0 {vdd}
vdrb dr_b 0 {vdd}
vwe we 0 0
vdin din 0 {vdd*din_level}

xdut wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_b eq_b dr_b we din dout bl blb vdd vss wiscell_column16
cdout dout 0 5f

* Set every cell by the top cell's Q and QB labels (XR15_Q is the schematic's xr15.q), the even
* rows to the parameter even and the odd rows to odd
.nodeset v(xdut.xr0.q)={vdd*even} v(xdut.xr0.qb)={vdd*(1-even)} v(xdut.xr1.q)={vdd*odd} v(xdut.xr1.qb)={vdd*(1-odd)} v(xdut.xr2.q)={vdd*even} v(xdut.xr2.qb)={vdd*(1-even)} v(xdut.xr3.q)={vdd*odd} v(xdut.xr3.qb)={vdd*(1-odd)}
.nodeset v(xdut.xr4.q)={vdd*even} v(xdut.xr4.qb)={vdd*(1-even)} v(xdut.xr5.q)={vdd*odd} v(xdut.xr5.qb)={vdd*(1-odd)} v(xdut.xr6.q)={vdd*even} v(xdut.xr6.qb)={vdd*(1-even)} v(xdut.xr7.q)={vdd*odd} v(xdut.xr7.qb)={vdd*(1-odd)}
.nodeset v(xdut.xr8.q)={vdd*even} v(xdut.xr8.qb)={vdd*(1-even)} v(xdut.xr9.q)={vdd*odd} v(xdut.xr9.qb)={vdd*(1-odd)} v(xdut.xr10.q)={vdd*even} v(xdut.xr10.qb)={vdd*(1-even)} v(xdut.xr11.q)={vdd*odd} v(xdut.xr11.qb)={vdd*(1-odd)}
.nodeset v(xdut.xr12.q)={vdd*even} v(xdut.xr12.qb)={vdd*(1-even)} v(xdut.xr13.q)={vdd*odd} v(xdut.xr13.qb)={vdd*(1-odd)} v(xdut.xr14.q)={vdd*even} v(xdut.xr14.qb)={vdd*(1-even)} v(xdut.xr15.q)={vdd*odd} v(xdut.xr15.qb)={vdd*(1-odd)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

alterparam even=1
alterparam odd=1
alterparam din_level=0
reset
op
wrdata ones_din0.txt v(vdd) i(vdd) v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)

alterparam even=1
alterparam odd=1
alterparam din_level=1
reset
op
wrdata ones_din1.txt v(vdd) i(vdd) v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)

alterparam even=0
alterparam odd=0
alterparam din_level=0
reset
op
wrdata zeros_din0.txt v(vdd) i(vdd) v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)

alterparam even=0
alterparam odd=0
alterparam din_level=1
reset
op
wrdata zeros_din1.txt v(vdd) i(vdd) v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)

alterparam even=0
alterparam odd=1
alterparam din_level=0
reset
op
wrdata checkerboard_din0.txt v(vdd) i(vdd) v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)

alterparam even=0
alterparam odd=1
alterparam din_level=1
reset
op
wrdata checkerboard_din1.txt v(vdd) i(vdd) v(xdut.xr0.q) v(xdut.xr0.qb) v(xdut.xr1.q) v(xdut.xr1.qb) v(xdut.xr2.q) v(xdut.xr2.qb) v(xdut.xr3.q) v(xdut.xr3.qb) v(xdut.xr4.q) v(xdut.xr4.qb) v(xdut.xr5.q) v(xdut.xr5.qb) v(xdut.xr6.q) v(xdut.xr6.qb) v(xdut.xr7.q) v(xdut.xr7.qb) v(xdut.xr8.q) v(xdut.xr8.qb) v(xdut.xr9.q) v(xdut.xr9.qb) v(xdut.xr10.q) v(xdut.xr10.qb) v(xdut.xr11.q) v(xdut.xr11.qb) v(xdut.xr12.q) v(xdut.xr12.qb) v(xdut.xr13.q) v(xdut.xr13.qb) v(xdut.xr14.q) v(xdut.xr14.qb) v(xdut.xr15.q) v(xdut.xr15.qb)
quit
.endc
.end
