Four cycles of the 8x8 array on its C extraction, for the pattern bench's budget
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
* Run `signoff extract signoff/wiscell.toml wiscell_array8x8` first, which writes this netlist
.include build/extracted/wiscell_array8x8.spice
.param vdd=1.8
.option temp=27
* Edge and cycle
.param edge=40p
.param lead=0.2n
.param cycle=5n
* Intervals within a cycle
.param separation=0.3n
.param wl_high=2n
.param setup=0.2n
.param we_hold=0.1n
.param drb_delay=0.5n
.param drb_hold=0.1n
.param preb_after=0.2n

vdd vdd 0 {vdd}
vss vss 0 0
vzero zero 0 0

* PRE_B in every cycle, WE in the write cycles 0 and 1, DR_B in the read cycles 2 and 3
vpreb pre_b 0 pulse(0 {vdd} {lead - edge/2} {edge} {edge} {separation + wl_high + preb_after - edge} {cycle})
veqb eq_b 0 {vdd}
vwe we 0 pwl(0 0 {lead + separation - setup - edge/2} 0 {lead + separation - setup + edge/2} {vdd}
+ {lead + cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + cycle + separation + wl_high + we_hold + edge/2} 0)
vdrb dr_b 0 pwl(0 {vdd} {lead + 2*cycle + separation + drb_delay - edge/2} {vdd} {lead + 2*cycle + separation + drb_delay + edge/2} 0
+ {lead + 3*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 3*cycle + separation + wl_high + drb_hold + edge/2} {vdd})
* Row 0 written in cycle 0 and read in cycle 2, row 1 written in cycle 1 and read in cycle 3
vwl0 wl0 0 pulse(0 {vdd} {lead + separation - edge/2} {edge} {edge} {wl_high - edge} {2*cycle})
vwl1 wl1 0 pulse(0 {vdd} {lead + cycle + separation - edge/2} {edge} {edge} {wl_high - edge} {2*cycle})

* DIN of the checkerboard, for row 0 in cycle 0 and row 1 in cycle 1
vdin0 din0 0 pwl(0 0 {lead + cycle - edge/2} 0 {lead + cycle + edge/2} {vdd})
vdin1 din1 0 pwl(0 {vdd} {lead + cycle - edge/2} {vdd} {lead + cycle + edge/2} 0)
vdin2 din2 0 pwl(0 0 {lead + cycle - edge/2} 0 {lead + cycle + edge/2} {vdd})
vdin3 din3 0 pwl(0 {vdd} {lead + cycle - edge/2} {vdd} {lead + cycle + edge/2} 0)
vdin4 din4 0 pwl(0 0 {lead + cycle - edge/2} 0 {lead + cycle + edge/2} {vdd})
vdin5 din5 0 pwl(0 {vdd} {lead + cycle - edge/2} {vdd} {lead + cycle + edge/2} 0)
vdin6 din6 0 pwl(0 0 {lead + cycle - edge/2} 0 {lead + cycle + edge/2} {vdd})
vdin7 din7 0 pwl(0 {vdd} {lead + cycle - edge/2} {vdd} {lead + cycle + edge/2} 0)
xdut wl0 wl1 zero zero zero zero zero zero pre_b eq_b dr_b we din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 vdd vss wiscell_array8x8
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f

* Every cell starts at 0
.ic v(xdut.xr0_0_q)=0 v(xdut.xr0_0_qb)={vdd} v(xdut.xr0_1_q)=0 v(xdut.xr0_1_qb)={vdd} v(xdut.xr0_2_q)=0 v(xdut.xr0_2_qb)={vdd} v(xdut.xr0_3_q)=0 v(xdut.xr0_3_qb)={vdd}
.ic v(xdut.xr0_4_q)=0 v(xdut.xr0_4_qb)={vdd} v(xdut.xr0_5_q)=0 v(xdut.xr0_5_qb)={vdd} v(xdut.xr0_6_q)=0 v(xdut.xr0_6_qb)={vdd} v(xdut.xr0_7_q)=0 v(xdut.xr0_7_qb)={vdd}
.ic v(xdut.xr1_0_q)=0 v(xdut.xr1_0_qb)={vdd} v(xdut.xr1_1_q)=0 v(xdut.xr1_1_qb)={vdd} v(xdut.xr1_2_q)=0 v(xdut.xr1_2_qb)={vdd} v(xdut.xr1_3_q)=0 v(xdut.xr1_3_qb)={vdd}
.ic v(xdut.xr1_4_q)=0 v(xdut.xr1_4_qb)={vdd} v(xdut.xr1_5_q)=0 v(xdut.xr1_5_qb)={vdd} v(xdut.xr1_6_q)=0 v(xdut.xr1_6_qb)={vdd} v(xdut.xr1_7_q)=0 v(xdut.xr1_7_qb)={vdd}
.ic v(xdut.xr2_0_q)=0 v(xdut.xr2_0_qb)={vdd} v(xdut.xr2_1_q)=0 v(xdut.xr2_1_qb)={vdd} v(xdut.xr2_2_q)=0 v(xdut.xr2_2_qb)={vdd} v(xdut.xr2_3_q)=0 v(xdut.xr2_3_qb)={vdd}
.ic v(xdut.xr2_4_q)=0 v(xdut.xr2_4_qb)={vdd} v(xdut.xr2_5_q)=0 v(xdut.xr2_5_qb)={vdd} v(xdut.xr2_6_q)=0 v(xdut.xr2_6_qb)={vdd} v(xdut.xr2_7_q)=0 v(xdut.xr2_7_qb)={vdd}
.ic v(xdut.xr3_0_q)=0 v(xdut.xr3_0_qb)={vdd} v(xdut.xr3_1_q)=0 v(xdut.xr3_1_qb)={vdd} v(xdut.xr3_2_q)=0 v(xdut.xr3_2_qb)={vdd} v(xdut.xr3_3_q)=0 v(xdut.xr3_3_qb)={vdd}
.ic v(xdut.xr3_4_q)=0 v(xdut.xr3_4_qb)={vdd} v(xdut.xr3_5_q)=0 v(xdut.xr3_5_qb)={vdd} v(xdut.xr3_6_q)=0 v(xdut.xr3_6_qb)={vdd} v(xdut.xr3_7_q)=0 v(xdut.xr3_7_qb)={vdd}
.ic v(xdut.xr4_0_q)=0 v(xdut.xr4_0_qb)={vdd} v(xdut.xr4_1_q)=0 v(xdut.xr4_1_qb)={vdd} v(xdut.xr4_2_q)=0 v(xdut.xr4_2_qb)={vdd} v(xdut.xr4_3_q)=0 v(xdut.xr4_3_qb)={vdd}
.ic v(xdut.xr4_4_q)=0 v(xdut.xr4_4_qb)={vdd} v(xdut.xr4_5_q)=0 v(xdut.xr4_5_qb)={vdd} v(xdut.xr4_6_q)=0 v(xdut.xr4_6_qb)={vdd} v(xdut.xr4_7_q)=0 v(xdut.xr4_7_qb)={vdd}
.ic v(xdut.xr5_0_q)=0 v(xdut.xr5_0_qb)={vdd} v(xdut.xr5_1_q)=0 v(xdut.xr5_1_qb)={vdd} v(xdut.xr5_2_q)=0 v(xdut.xr5_2_qb)={vdd} v(xdut.xr5_3_q)=0 v(xdut.xr5_3_qb)={vdd}
.ic v(xdut.xr5_4_q)=0 v(xdut.xr5_4_qb)={vdd} v(xdut.xr5_5_q)=0 v(xdut.xr5_5_qb)={vdd} v(xdut.xr5_6_q)=0 v(xdut.xr5_6_qb)={vdd} v(xdut.xr5_7_q)=0 v(xdut.xr5_7_qb)={vdd}
.ic v(xdut.xr6_0_q)=0 v(xdut.xr6_0_qb)={vdd} v(xdut.xr6_1_q)=0 v(xdut.xr6_1_qb)={vdd} v(xdut.xr6_2_q)=0 v(xdut.xr6_2_qb)={vdd} v(xdut.xr6_3_q)=0 v(xdut.xr6_3_qb)={vdd}
.ic v(xdut.xr6_4_q)=0 v(xdut.xr6_4_qb)={vdd} v(xdut.xr6_5_q)=0 v(xdut.xr6_5_qb)={vdd} v(xdut.xr6_6_q)=0 v(xdut.xr6_6_qb)={vdd} v(xdut.xr6_7_q)=0 v(xdut.xr6_7_qb)={vdd}
.ic v(xdut.xr7_0_q)=0 v(xdut.xr7_0_qb)={vdd} v(xdut.xr7_1_q)=0 v(xdut.xr7_1_qb)={vdd} v(xdut.xr7_2_q)=0 v(xdut.xr7_2_qb)={vdd} v(xdut.xr7_3_q)=0 v(xdut.xr7_3_qb)={vdd}
.ic v(xdut.xr7_4_q)=0 v(xdut.xr7_4_qb)={vdd} v(xdut.xr7_5_q)=0 v(xdut.xr7_5_qb)={vdd} v(xdut.xr7_6_q)=0 v(xdut.xr7_6_qb)={vdd} v(xdut.xr7_7_q)=0 v(xdut.xr7_7_qb)={vdd}

.control
set num_threads=1
tran 10p 20.2n 0 50p

* Sample DOUT 50 ps before each read's WL falls
meas tran r0_c0 find v(dout0) at=12.45n
meas tran r0_c1 find v(dout1) at=12.45n
meas tran r0_c2 find v(dout2) at=12.45n
meas tran r0_c3 find v(dout3) at=12.45n
meas tran r0_c4 find v(dout4) at=12.45n
meas tran r0_c5 find v(dout5) at=12.45n
meas tran r0_c6 find v(dout6) at=12.45n
meas tran r0_c7 find v(dout7) at=12.45n
meas tran r1_c0 find v(dout0) at=17.45n
meas tran r1_c1 find v(dout1) at=17.45n
meas tran r1_c2 find v(dout2) at=17.45n
meas tran r1_c3 find v(dout3) at=17.45n
meas tran r1_c4 find v(dout4) at=17.45n
meas tran r1_c5 find v(dout5) at=17.45n
meas tran r1_c6 find v(dout6) at=17.45n
meas tran r1_c7 find v(dout7) at=17.45n
echo "row 0 reads, columns 0 to 7:" $&r0_c0 $&r0_c1 $&r0_c2 $&r0_c3 $&r0_c4 $&r0_c5 $&r0_c6 $&r0_c7
echo "row 1 reads, columns 0 to 7:" $&r1_c0 $&r1_c1 $&r1_c2 $&r1_c3 $&r1_c4 $&r1_c5 $&r1_c6 $&r1_c7
.endc
.end
