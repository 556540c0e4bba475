Pattern bench's checkerboard read by ngspice's meas, a second measurement of its post script
* Written by benches/pattern_deck.py (make decks)
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
* Run `signoff extract signoff/wiscell.toml wiscell_array8x8` first, which writes this netlist
.include build/extracted/wiscell_array8x8.spice
.param vdd=1.8
.option temp=27

* Edges and cycle
.param edge=40p
.param lead=0.2n
.param cycle=5n

* Intervals within a cycle; WL high is the published read width, which also serves the writes
.param separation=0.3n
.param wl_high=2840p
.param setup=0.2n
.param we_hold=0.1n
.param drb_delay=0.5n
.param drb_hold=0.1n
.param preb_after=0.2n
.param sample_before=50p

* Simulation
.param max_step=50p

* KLU solves the extracted array about 1.4 times faster here, with the same figures
.option klu

.csparam half={vdd/2}
.csparam high={0.9*vdd}
.csparam low={0.1*vdd}
.csparam sample_beforev={sample_before}
.csparam max_stepv={max_step}
.csparam stop_time={lead + 16*cycle}

vdd vdd 0 {vdd}
vss vss 0 0

* PRE_B rises at the start of every cycle
vpreb pre_b 0 pulse(0 {vdd} {lead - edge/2} {edge} {edge} {separation + wl_high + preb_after - edge} {cycle})
veqb eq_b 0 {vdd}

* WE in the write cycles
vwe we 0 pwl(0 0
+ {lead + 0*cycle + separation - setup - edge/2} 0 {lead + 0*cycle + separation - setup + edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 1*cycle + separation - setup - edge/2} 0 {lead + 1*cycle + separation - setup + edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 2*cycle + separation - setup - edge/2} 0 {lead + 2*cycle + separation - setup + edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 3*cycle + separation - setup - edge/2} 0 {lead + 3*cycle + separation - setup + edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 4*cycle + separation - setup - edge/2} 0 {lead + 4*cycle + separation - setup + edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 5*cycle + separation - setup - edge/2} 0 {lead + 5*cycle + separation - setup + edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 6*cycle + separation - setup - edge/2} 0 {lead + 6*cycle + separation - setup + edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 7*cycle + separation - setup - edge/2} 0 {lead + 7*cycle + separation - setup + edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 16*cycle + separation - setup - edge/2} 0 {lead + 16*cycle + separation - setup + edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 17*cycle + separation - setup - edge/2} 0 {lead + 17*cycle + separation - setup + edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 18*cycle + separation - setup - edge/2} 0 {lead + 18*cycle + separation - setup + edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 19*cycle + separation - setup - edge/2} 0 {lead + 19*cycle + separation - setup + edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 20*cycle + separation - setup - edge/2} 0 {lead + 20*cycle + separation - setup + edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 21*cycle + separation - setup - edge/2} 0 {lead + 21*cycle + separation - setup + edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 22*cycle + separation - setup - edge/2} 0 {lead + 22*cycle + separation - setup + edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 23*cycle + separation - setup - edge/2} 0 {lead + 23*cycle + separation - setup + edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 32*cycle + separation - setup - edge/2} 0 {lead + 32*cycle + separation - setup + edge/2} {vdd} {lead + 32*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 32*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 33*cycle + separation - setup - edge/2} 0 {lead + 33*cycle + separation - setup + edge/2} {vdd} {lead + 33*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 33*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 34*cycle + separation - setup - edge/2} 0 {lead + 34*cycle + separation - setup + edge/2} {vdd} {lead + 34*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 34*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 35*cycle + separation - setup - edge/2} 0 {lead + 35*cycle + separation - setup + edge/2} {vdd} {lead + 35*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 35*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 36*cycle + separation - setup - edge/2} 0 {lead + 36*cycle + separation - setup + edge/2} {vdd} {lead + 36*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 36*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 37*cycle + separation - setup - edge/2} 0 {lead + 37*cycle + separation - setup + edge/2} {vdd} {lead + 37*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 37*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 38*cycle + separation - setup - edge/2} 0 {lead + 38*cycle + separation - setup + edge/2} {vdd} {lead + 38*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 38*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 39*cycle + separation - setup - edge/2} 0 {lead + 39*cycle + separation - setup + edge/2} {vdd} {lead + 39*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 39*cycle + separation + wl_high + we_hold + edge/2} 0)

* DR_B falls in the read cycles
vdrb dr_b 0 pwl(0 {vdd}
+ {lead + 8*cycle + separation + drb_delay - edge/2} {vdd} {lead + 8*cycle + separation + drb_delay + edge/2} 0 {lead + 8*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 8*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 9*cycle + separation + drb_delay - edge/2} {vdd} {lead + 9*cycle + separation + drb_delay + edge/2} 0 {lead + 9*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 9*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 10*cycle + separation + drb_delay - edge/2} {vdd} {lead + 10*cycle + separation + drb_delay + edge/2} 0 {lead + 10*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 10*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 11*cycle + separation + drb_delay - edge/2} {vdd} {lead + 11*cycle + separation + drb_delay + edge/2} 0 {lead + 11*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 11*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 12*cycle + separation + drb_delay - edge/2} {vdd} {lead + 12*cycle + separation + drb_delay + edge/2} 0 {lead + 12*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 12*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 13*cycle + separation + drb_delay - edge/2} {vdd} {lead + 13*cycle + separation + drb_delay + edge/2} 0 {lead + 13*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 13*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 14*cycle + separation + drb_delay - edge/2} {vdd} {lead + 14*cycle + separation + drb_delay + edge/2} 0 {lead + 14*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 14*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 15*cycle + separation + drb_delay - edge/2} {vdd} {lead + 15*cycle + separation + drb_delay + edge/2} 0 {lead + 15*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 15*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 24*cycle + separation + drb_delay - edge/2} {vdd} {lead + 24*cycle + separation + drb_delay + edge/2} 0 {lead + 24*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 24*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 25*cycle + separation + drb_delay - edge/2} {vdd} {lead + 25*cycle + separation + drb_delay + edge/2} 0 {lead + 25*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 25*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 26*cycle + separation + drb_delay - edge/2} {vdd} {lead + 26*cycle + separation + drb_delay + edge/2} 0 {lead + 26*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 26*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 27*cycle + separation + drb_delay - edge/2} {vdd} {lead + 27*cycle + separation + drb_delay + edge/2} 0 {lead + 27*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 27*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 28*cycle + separation + drb_delay - edge/2} {vdd} {lead + 28*cycle + separation + drb_delay + edge/2} 0 {lead + 28*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 28*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 29*cycle + separation + drb_delay - edge/2} {vdd} {lead + 29*cycle + separation + drb_delay + edge/2} 0 {lead + 29*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 29*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 30*cycle + separation + drb_delay - edge/2} {vdd} {lead + 30*cycle + separation + drb_delay + edge/2} 0 {lead + 30*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 30*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 31*cycle + separation + drb_delay - edge/2} {vdd} {lead + 31*cycle + separation + drb_delay + edge/2} 0 {lead + 31*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 31*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 40*cycle + separation + drb_delay - edge/2} {vdd} {lead + 40*cycle + separation + drb_delay + edge/2} 0 {lead + 40*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 40*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 41*cycle + separation + drb_delay - edge/2} {vdd} {lead + 41*cycle + separation + drb_delay + edge/2} 0 {lead + 41*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 41*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 42*cycle + separation + drb_delay - edge/2} {vdd} {lead + 42*cycle + separation + drb_delay + edge/2} 0 {lead + 42*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 42*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 43*cycle + separation + drb_delay - edge/2} {vdd} {lead + 43*cycle + separation + drb_delay + edge/2} 0 {lead + 43*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 43*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 44*cycle + separation + drb_delay - edge/2} {vdd} {lead + 44*cycle + separation + drb_delay + edge/2} 0 {lead + 44*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 44*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 45*cycle + separation + drb_delay - edge/2} {vdd} {lead + 45*cycle + separation + drb_delay + edge/2} 0 {lead + 45*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 45*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 46*cycle + separation + drb_delay - edge/2} {vdd} {lead + 46*cycle + separation + drb_delay + edge/2} 0 {lead + 46*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 46*cycle + separation + wl_high + drb_hold + edge/2} {vdd}
+ {lead + 47*cycle + separation + drb_delay - edge/2} {vdd} {lead + 47*cycle + separation + drb_delay + edge/2} 0 {lead + 47*cycle + separation + wl_high + drb_hold - edge/2} 0 {lead + 47*cycle + separation + wl_high + drb_hold + edge/2} {vdd})

* Word-lines
vwl0 wl0 0 pwl(0 0
+ {lead + 0*cycle + separation - edge/2} 0 {lead + 0*cycle + separation + edge/2} {vdd} {lead + 0*cycle + separation + wl_high - edge/2} {vdd} {lead + 0*cycle + separation + wl_high + edge/2} 0
+ {lead + 8*cycle + separation - edge/2} 0 {lead + 8*cycle + separation + edge/2} {vdd} {lead + 8*cycle + separation + wl_high - edge/2} {vdd} {lead + 8*cycle + separation + wl_high + edge/2} 0
+ {lead + 16*cycle + separation - edge/2} 0 {lead + 16*cycle + separation + edge/2} {vdd} {lead + 16*cycle + separation + wl_high - edge/2} {vdd} {lead + 16*cycle + separation + wl_high + edge/2} 0
+ {lead + 24*cycle + separation - edge/2} 0 {lead + 24*cycle + separation + edge/2} {vdd} {lead + 24*cycle + separation + wl_high - edge/2} {vdd} {lead + 24*cycle + separation + wl_high + edge/2} 0
+ {lead + 32*cycle + separation - edge/2} 0 {lead + 32*cycle + separation + edge/2} {vdd} {lead + 32*cycle + separation + wl_high - edge/2} {vdd} {lead + 32*cycle + separation + wl_high + edge/2} 0
+ {lead + 40*cycle + separation - edge/2} 0 {lead + 40*cycle + separation + edge/2} {vdd} {lead + 40*cycle + separation + wl_high - edge/2} {vdd} {lead + 40*cycle + separation + wl_high + edge/2} 0)
vwl1 wl1 0 pwl(0 0
+ {lead + 1*cycle + separation - edge/2} 0 {lead + 1*cycle + separation + edge/2} {vdd} {lead + 1*cycle + separation + wl_high - edge/2} {vdd} {lead + 1*cycle + separation + wl_high + edge/2} 0
+ {lead + 9*cycle + separation - edge/2} 0 {lead + 9*cycle + separation + edge/2} {vdd} {lead + 9*cycle + separation + wl_high - edge/2} {vdd} {lead + 9*cycle + separation + wl_high + edge/2} 0
+ {lead + 17*cycle + separation - edge/2} 0 {lead + 17*cycle + separation + edge/2} {vdd} {lead + 17*cycle + separation + wl_high - edge/2} {vdd} {lead + 17*cycle + separation + wl_high + edge/2} 0
+ {lead + 25*cycle + separation - edge/2} 0 {lead + 25*cycle + separation + edge/2} {vdd} {lead + 25*cycle + separation + wl_high - edge/2} {vdd} {lead + 25*cycle + separation + wl_high + edge/2} 0
+ {lead + 33*cycle + separation - edge/2} 0 {lead + 33*cycle + separation + edge/2} {vdd} {lead + 33*cycle + separation + wl_high - edge/2} {vdd} {lead + 33*cycle + separation + wl_high + edge/2} 0
+ {lead + 41*cycle + separation - edge/2} 0 {lead + 41*cycle + separation + edge/2} {vdd} {lead + 41*cycle + separation + wl_high - edge/2} {vdd} {lead + 41*cycle + separation + wl_high + edge/2} 0)
vwl2 wl2 0 pwl(0 0
+ {lead + 2*cycle + separation - edge/2} 0 {lead + 2*cycle + separation + edge/2} {vdd} {lead + 2*cycle + separation + wl_high - edge/2} {vdd} {lead + 2*cycle + separation + wl_high + edge/2} 0
+ {lead + 10*cycle + separation - edge/2} 0 {lead + 10*cycle + separation + edge/2} {vdd} {lead + 10*cycle + separation + wl_high - edge/2} {vdd} {lead + 10*cycle + separation + wl_high + edge/2} 0
+ {lead + 18*cycle + separation - edge/2} 0 {lead + 18*cycle + separation + edge/2} {vdd} {lead + 18*cycle + separation + wl_high - edge/2} {vdd} {lead + 18*cycle + separation + wl_high + edge/2} 0
+ {lead + 26*cycle + separation - edge/2} 0 {lead + 26*cycle + separation + edge/2} {vdd} {lead + 26*cycle + separation + wl_high - edge/2} {vdd} {lead + 26*cycle + separation + wl_high + edge/2} 0
+ {lead + 34*cycle + separation - edge/2} 0 {lead + 34*cycle + separation + edge/2} {vdd} {lead + 34*cycle + separation + wl_high - edge/2} {vdd} {lead + 34*cycle + separation + wl_high + edge/2} 0
+ {lead + 42*cycle + separation - edge/2} 0 {lead + 42*cycle + separation + edge/2} {vdd} {lead + 42*cycle + separation + wl_high - edge/2} {vdd} {lead + 42*cycle + separation + wl_high + edge/2} 0)
vwl3 wl3 0 pwl(0 0
+ {lead + 3*cycle + separation - edge/2} 0 {lead + 3*cycle + separation + edge/2} {vdd} {lead + 3*cycle + separation + wl_high - edge/2} {vdd} {lead + 3*cycle + separation + wl_high + edge/2} 0
+ {lead + 11*cycle + separation - edge/2} 0 {lead + 11*cycle + separation + edge/2} {vdd} {lead + 11*cycle + separation + wl_high - edge/2} {vdd} {lead + 11*cycle + separation + wl_high + edge/2} 0
+ {lead + 19*cycle + separation - edge/2} 0 {lead + 19*cycle + separation + edge/2} {vdd} {lead + 19*cycle + separation + wl_high - edge/2} {vdd} {lead + 19*cycle + separation + wl_high + edge/2} 0
+ {lead + 27*cycle + separation - edge/2} 0 {lead + 27*cycle + separation + edge/2} {vdd} {lead + 27*cycle + separation + wl_high - edge/2} {vdd} {lead + 27*cycle + separation + wl_high + edge/2} 0
+ {lead + 35*cycle + separation - edge/2} 0 {lead + 35*cycle + separation + edge/2} {vdd} {lead + 35*cycle + separation + wl_high - edge/2} {vdd} {lead + 35*cycle + separation + wl_high + edge/2} 0
+ {lead + 43*cycle + separation - edge/2} 0 {lead + 43*cycle + separation + edge/2} {vdd} {lead + 43*cycle + separation + wl_high - edge/2} {vdd} {lead + 43*cycle + separation + wl_high + edge/2} 0)
vwl4 wl4 0 pwl(0 0
+ {lead + 4*cycle + separation - edge/2} 0 {lead + 4*cycle + separation + edge/2} {vdd} {lead + 4*cycle + separation + wl_high - edge/2} {vdd} {lead + 4*cycle + separation + wl_high + edge/2} 0
+ {lead + 12*cycle + separation - edge/2} 0 {lead + 12*cycle + separation + edge/2} {vdd} {lead + 12*cycle + separation + wl_high - edge/2} {vdd} {lead + 12*cycle + separation + wl_high + edge/2} 0
+ {lead + 20*cycle + separation - edge/2} 0 {lead + 20*cycle + separation + edge/2} {vdd} {lead + 20*cycle + separation + wl_high - edge/2} {vdd} {lead + 20*cycle + separation + wl_high + edge/2} 0
+ {lead + 28*cycle + separation - edge/2} 0 {lead + 28*cycle + separation + edge/2} {vdd} {lead + 28*cycle + separation + wl_high - edge/2} {vdd} {lead + 28*cycle + separation + wl_high + edge/2} 0
+ {lead + 36*cycle + separation - edge/2} 0 {lead + 36*cycle + separation + edge/2} {vdd} {lead + 36*cycle + separation + wl_high - edge/2} {vdd} {lead + 36*cycle + separation + wl_high + edge/2} 0
+ {lead + 44*cycle + separation - edge/2} 0 {lead + 44*cycle + separation + edge/2} {vdd} {lead + 44*cycle + separation + wl_high - edge/2} {vdd} {lead + 44*cycle + separation + wl_high + edge/2} 0)
vwl5 wl5 0 pwl(0 0
+ {lead + 5*cycle + separation - edge/2} 0 {lead + 5*cycle + separation + edge/2} {vdd} {lead + 5*cycle + separation + wl_high - edge/2} {vdd} {lead + 5*cycle + separation + wl_high + edge/2} 0
+ {lead + 13*cycle + separation - edge/2} 0 {lead + 13*cycle + separation + edge/2} {vdd} {lead + 13*cycle + separation + wl_high - edge/2} {vdd} {lead + 13*cycle + separation + wl_high + edge/2} 0
+ {lead + 21*cycle + separation - edge/2} 0 {lead + 21*cycle + separation + edge/2} {vdd} {lead + 21*cycle + separation + wl_high - edge/2} {vdd} {lead + 21*cycle + separation + wl_high + edge/2} 0
+ {lead + 29*cycle + separation - edge/2} 0 {lead + 29*cycle + separation + edge/2} {vdd} {lead + 29*cycle + separation + wl_high - edge/2} {vdd} {lead + 29*cycle + separation + wl_high + edge/2} 0
+ {lead + 37*cycle + separation - edge/2} 0 {lead + 37*cycle + separation + edge/2} {vdd} {lead + 37*cycle + separation + wl_high - edge/2} {vdd} {lead + 37*cycle + separation + wl_high + edge/2} 0
+ {lead + 45*cycle + separation - edge/2} 0 {lead + 45*cycle + separation + edge/2} {vdd} {lead + 45*cycle + separation + wl_high - edge/2} {vdd} {lead + 45*cycle + separation + wl_high + edge/2} 0)
vwl6 wl6 0 pwl(0 0
+ {lead + 6*cycle + separation - edge/2} 0 {lead + 6*cycle + separation + edge/2} {vdd} {lead + 6*cycle + separation + wl_high - edge/2} {vdd} {lead + 6*cycle + separation + wl_high + edge/2} 0
+ {lead + 14*cycle + separation - edge/2} 0 {lead + 14*cycle + separation + edge/2} {vdd} {lead + 14*cycle + separation + wl_high - edge/2} {vdd} {lead + 14*cycle + separation + wl_high + edge/2} 0
+ {lead + 22*cycle + separation - edge/2} 0 {lead + 22*cycle + separation + edge/2} {vdd} {lead + 22*cycle + separation + wl_high - edge/2} {vdd} {lead + 22*cycle + separation + wl_high + edge/2} 0
+ {lead + 30*cycle + separation - edge/2} 0 {lead + 30*cycle + separation + edge/2} {vdd} {lead + 30*cycle + separation + wl_high - edge/2} {vdd} {lead + 30*cycle + separation + wl_high + edge/2} 0
+ {lead + 38*cycle + separation - edge/2} 0 {lead + 38*cycle + separation + edge/2} {vdd} {lead + 38*cycle + separation + wl_high - edge/2} {vdd} {lead + 38*cycle + separation + wl_high + edge/2} 0
+ {lead + 46*cycle + separation - edge/2} 0 {lead + 46*cycle + separation + edge/2} {vdd} {lead + 46*cycle + separation + wl_high - edge/2} {vdd} {lead + 46*cycle + separation + wl_high + edge/2} 0)
vwl7 wl7 0 pwl(0 0
+ {lead + 7*cycle + separation - edge/2} 0 {lead + 7*cycle + separation + edge/2} {vdd} {lead + 7*cycle + separation + wl_high - edge/2} {vdd} {lead + 7*cycle + separation + wl_high + edge/2} 0
+ {lead + 15*cycle + separation - edge/2} 0 {lead + 15*cycle + separation + edge/2} {vdd} {lead + 15*cycle + separation + wl_high - edge/2} {vdd} {lead + 15*cycle + separation + wl_high + edge/2} 0
+ {lead + 23*cycle + separation - edge/2} 0 {lead + 23*cycle + separation + edge/2} {vdd} {lead + 23*cycle + separation + wl_high - edge/2} {vdd} {lead + 23*cycle + separation + wl_high + edge/2} 0
+ {lead + 31*cycle + separation - edge/2} 0 {lead + 31*cycle + separation + edge/2} {vdd} {lead + 31*cycle + separation + wl_high - edge/2} {vdd} {lead + 31*cycle + separation + wl_high + edge/2} 0
+ {lead + 39*cycle + separation - edge/2} 0 {lead + 39*cycle + separation + edge/2} {vdd} {lead + 39*cycle + separation + wl_high - edge/2} {vdd} {lead + 39*cycle + separation + wl_high + edge/2} 0
+ {lead + 47*cycle + separation - edge/2} 0 {lead + 47*cycle + separation + edge/2} {vdd} {lead + 47*cycle + separation + wl_high - edge/2} {vdd} {lead + 47*cycle + separation + wl_high + edge/2} 0)

* Data inputs, high with WE in each write of a 1
vdin0 din0 0 pwl(0 0
+ {lead + 1*cycle + separation - setup - edge/2} 0 {lead + 1*cycle + separation - setup + edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 3*cycle + separation - setup - edge/2} 0 {lead + 3*cycle + separation - setup + edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 5*cycle + separation - setup - edge/2} 0 {lead + 5*cycle + separation - setup + edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 7*cycle + separation - setup - edge/2} 0 {lead + 7*cycle + separation - setup + edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 16*cycle + separation - setup - edge/2} 0 {lead + 16*cycle + separation - setup + edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 18*cycle + separation - setup - edge/2} 0 {lead + 18*cycle + separation - setup + edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 20*cycle + separation - setup - edge/2} 0 {lead + 20*cycle + separation - setup + edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 22*cycle + separation - setup - edge/2} 0 {lead + 22*cycle + separation - setup + edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 32*cycle + separation - setup - edge/2} 0 {lead + 32*cycle + separation - setup + edge/2} {vdd} {lead + 32*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 32*cycle + separation + wl_high + we_hold + edge/2} 0)
vdin1 din1 0 pwl(0 0
+ {lead + 0*cycle + separation - setup - edge/2} 0 {lead + 0*cycle + separation - setup + edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 2*cycle + separation - setup - edge/2} 0 {lead + 2*cycle + separation - setup + edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 4*cycle + separation - setup - edge/2} 0 {lead + 4*cycle + separation - setup + edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 6*cycle + separation - setup - edge/2} 0 {lead + 6*cycle + separation - setup + edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 17*cycle + separation - setup - edge/2} 0 {lead + 17*cycle + separation - setup + edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 19*cycle + separation - setup - edge/2} 0 {lead + 19*cycle + separation - setup + edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 21*cycle + separation - setup - edge/2} 0 {lead + 21*cycle + separation - setup + edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 23*cycle + separation - setup - edge/2} 0 {lead + 23*cycle + separation - setup + edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 33*cycle + separation - setup - edge/2} 0 {lead + 33*cycle + separation - setup + edge/2} {vdd} {lead + 33*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 33*cycle + separation + wl_high + we_hold + edge/2} 0)
vdin2 din2 0 pwl(0 0
+ {lead + 1*cycle + separation - setup - edge/2} 0 {lead + 1*cycle + separation - setup + edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 3*cycle + separation - setup - edge/2} 0 {lead + 3*cycle + separation - setup + edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 5*cycle + separation - setup - edge/2} 0 {lead + 5*cycle + separation - setup + edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 7*cycle + separation - setup - edge/2} 0 {lead + 7*cycle + separation - setup + edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 16*cycle + separation - setup - edge/2} 0 {lead + 16*cycle + separation - setup + edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 18*cycle + separation - setup - edge/2} 0 {lead + 18*cycle + separation - setup + edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 20*cycle + separation - setup - edge/2} 0 {lead + 20*cycle + separation - setup + edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 22*cycle + separation - setup - edge/2} 0 {lead + 22*cycle + separation - setup + edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 34*cycle + separation - setup - edge/2} 0 {lead + 34*cycle + separation - setup + edge/2} {vdd} {lead + 34*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 34*cycle + separation + wl_high + we_hold + edge/2} 0)
vdin3 din3 0 pwl(0 0
+ {lead + 0*cycle + separation - setup - edge/2} 0 {lead + 0*cycle + separation - setup + edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 2*cycle + separation - setup - edge/2} 0 {lead + 2*cycle + separation - setup + edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 4*cycle + separation - setup - edge/2} 0 {lead + 4*cycle + separation - setup + edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 6*cycle + separation - setup - edge/2} 0 {lead + 6*cycle + separation - setup + edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 17*cycle + separation - setup - edge/2} 0 {lead + 17*cycle + separation - setup + edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 19*cycle + separation - setup - edge/2} 0 {lead + 19*cycle + separation - setup + edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 21*cycle + separation - setup - edge/2} 0 {lead + 21*cycle + separation - setup + edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 23*cycle + separation - setup - edge/2} 0 {lead + 23*cycle + separation - setup + edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 35*cycle + separation - setup - edge/2} 0 {lead + 35*cycle + separation - setup + edge/2} {vdd} {lead + 35*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 35*cycle + separation + wl_high + we_hold + edge/2} 0)
vdin4 din4 0 pwl(0 0
+ {lead + 1*cycle + separation - setup - edge/2} 0 {lead + 1*cycle + separation - setup + edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 3*cycle + separation - setup - edge/2} 0 {lead + 3*cycle + separation - setup + edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 5*cycle + separation - setup - edge/2} 0 {lead + 5*cycle + separation - setup + edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 7*cycle + separation - setup - edge/2} 0 {lead + 7*cycle + separation - setup + edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 16*cycle + separation - setup - edge/2} 0 {lead + 16*cycle + separation - setup + edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 18*cycle + separation - setup - edge/2} 0 {lead + 18*cycle + separation - setup + edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 20*cycle + separation - setup - edge/2} 0 {lead + 20*cycle + separation - setup + edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 22*cycle + separation - setup - edge/2} 0 {lead + 22*cycle + separation - setup + edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 36*cycle + separation - setup - edge/2} 0 {lead + 36*cycle + separation - setup + edge/2} {vdd} {lead + 36*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 36*cycle + separation + wl_high + we_hold + edge/2} 0)
vdin5 din5 0 pwl(0 0
+ {lead + 0*cycle + separation - setup - edge/2} 0 {lead + 0*cycle + separation - setup + edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 2*cycle + separation - setup - edge/2} 0 {lead + 2*cycle + separation - setup + edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 4*cycle + separation - setup - edge/2} 0 {lead + 4*cycle + separation - setup + edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 6*cycle + separation - setup - edge/2} 0 {lead + 6*cycle + separation - setup + edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 17*cycle + separation - setup - edge/2} 0 {lead + 17*cycle + separation - setup + edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 19*cycle + separation - setup - edge/2} 0 {lead + 19*cycle + separation - setup + edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 21*cycle + separation - setup - edge/2} 0 {lead + 21*cycle + separation - setup + edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 23*cycle + separation - setup - edge/2} 0 {lead + 23*cycle + separation - setup + edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 37*cycle + separation - setup - edge/2} 0 {lead + 37*cycle + separation - setup + edge/2} {vdd} {lead + 37*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 37*cycle + separation + wl_high + we_hold + edge/2} 0)
vdin6 din6 0 pwl(0 0
+ {lead + 1*cycle + separation - setup - edge/2} 0 {lead + 1*cycle + separation - setup + edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 1*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 3*cycle + separation - setup - edge/2} 0 {lead + 3*cycle + separation - setup + edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 3*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 5*cycle + separation - setup - edge/2} 0 {lead + 5*cycle + separation - setup + edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 5*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 7*cycle + separation - setup - edge/2} 0 {lead + 7*cycle + separation - setup + edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 7*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 16*cycle + separation - setup - edge/2} 0 {lead + 16*cycle + separation - setup + edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 16*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 18*cycle + separation - setup - edge/2} 0 {lead + 18*cycle + separation - setup + edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 18*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 20*cycle + separation - setup - edge/2} 0 {lead + 20*cycle + separation - setup + edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 20*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 22*cycle + separation - setup - edge/2} 0 {lead + 22*cycle + separation - setup + edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 22*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 38*cycle + separation - setup - edge/2} 0 {lead + 38*cycle + separation - setup + edge/2} {vdd} {lead + 38*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 38*cycle + separation + wl_high + we_hold + edge/2} 0)
vdin7 din7 0 pwl(0 0
+ {lead + 0*cycle + separation - setup - edge/2} 0 {lead + 0*cycle + separation - setup + edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 0*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 2*cycle + separation - setup - edge/2} 0 {lead + 2*cycle + separation - setup + edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 2*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 4*cycle + separation - setup - edge/2} 0 {lead + 4*cycle + separation - setup + edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 4*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 6*cycle + separation - setup - edge/2} 0 {lead + 6*cycle + separation - setup + edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 6*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 17*cycle + separation - setup - edge/2} 0 {lead + 17*cycle + separation - setup + edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 17*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 19*cycle + separation - setup - edge/2} 0 {lead + 19*cycle + separation - setup + edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 19*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 21*cycle + separation - setup - edge/2} 0 {lead + 21*cycle + separation - setup + edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 21*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 23*cycle + separation - setup - edge/2} 0 {lead + 23*cycle + separation - setup + edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 23*cycle + separation + wl_high + we_hold + edge/2} 0
+ {lead + 39*cycle + separation - setup - edge/2} 0 {lead + 39*cycle + separation - setup + edge/2} {vdd} {lead + 39*cycle + separation + wl_high + we_hold - edge/2} {vdd} {lead + 39*cycle + separation + wl_high + we_hold + edge/2} 0)

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 pre_b eq_b dr_b we din0 din1 din2 din3 din4 din5 din6 din7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 vdd vss wiscell_array8x8
cdout0 dout0 0 5f
cdout1 dout1 0 5f
cdout2 dout2 0 5f
cdout3 dout3 0 5f
cdout4 dout4 0 5f
cdout5 dout5 0 5f
cdout6 dout6 0 5f
cdout7 dout7 0 5f

.ic v(xdut.xr0_0_q)={vdd} v(xdut.xr0_0_qb)=0 v(xdut.xr0_1_q)=0 v(xdut.xr0_1_qb)={vdd} v(xdut.xr0_2_q)={vdd} v(xdut.xr0_2_qb)=0 v(xdut.xr0_3_q)=0 v(xdut.xr0_3_qb)={vdd}
.ic v(xdut.xr0_4_q)={vdd} v(xdut.xr0_4_qb)=0 v(xdut.xr0_5_q)=0 v(xdut.xr0_5_qb)={vdd} v(xdut.xr0_6_q)={vdd} v(xdut.xr0_6_qb)=0 v(xdut.xr0_7_q)=0 v(xdut.xr0_7_qb)={vdd}
.ic v(xdut.xr1_0_q)=0 v(xdut.xr1_0_qb)={vdd} v(xdut.xr1_1_q)={vdd} v(xdut.xr1_1_qb)=0 v(xdut.xr1_2_q)=0 v(xdut.xr1_2_qb)={vdd} v(xdut.xr1_3_q)={vdd} v(xdut.xr1_3_qb)=0
.ic v(xdut.xr1_4_q)=0 v(xdut.xr1_4_qb)={vdd} v(xdut.xr1_5_q)={vdd} v(xdut.xr1_5_qb)=0 v(xdut.xr1_6_q)=0 v(xdut.xr1_6_qb)={vdd} v(xdut.xr1_7_q)={vdd} v(xdut.xr1_7_qb)=0
.ic v(xdut.xr2_0_q)={vdd} v(xdut.xr2_0_qb)=0 v(xdut.xr2_1_q)=0 v(xdut.xr2_1_qb)={vdd} v(xdut.xr2_2_q)={vdd} v(xdut.xr2_2_qb)=0 v(xdut.xr2_3_q)=0 v(xdut.xr2_3_qb)={vdd}
.ic v(xdut.xr2_4_q)={vdd} v(xdut.xr2_4_qb)=0 v(xdut.xr2_5_q)=0 v(xdut.xr2_5_qb)={vdd} v(xdut.xr2_6_q)={vdd} v(xdut.xr2_6_qb)=0 v(xdut.xr2_7_q)=0 v(xdut.xr2_7_qb)={vdd}
.ic v(xdut.xr3_0_q)=0 v(xdut.xr3_0_qb)={vdd} v(xdut.xr3_1_q)={vdd} v(xdut.xr3_1_qb)=0 v(xdut.xr3_2_q)=0 v(xdut.xr3_2_qb)={vdd} v(xdut.xr3_3_q)={vdd} v(xdut.xr3_3_qb)=0
.ic v(xdut.xr3_4_q)=0 v(xdut.xr3_4_qb)={vdd} v(xdut.xr3_5_q)={vdd} v(xdut.xr3_5_qb)=0 v(xdut.xr3_6_q)=0 v(xdut.xr3_6_qb)={vdd} v(xdut.xr3_7_q)={vdd} v(xdut.xr3_7_qb)=0
.ic v(xdut.xr4_0_q)={vdd} v(xdut.xr4_0_qb)=0 v(xdut.xr4_1_q)=0 v(xdut.xr4_1_qb)={vdd} v(xdut.xr4_2_q)={vdd} v(xdut.xr4_2_qb)=0 v(xdut.xr4_3_q)=0 v(xdut.xr4_3_qb)={vdd}
.ic v(xdut.xr4_4_q)={vdd} v(xdut.xr4_4_qb)=0 v(xdut.xr4_5_q)=0 v(xdut.xr4_5_qb)={vdd} v(xdut.xr4_6_q)={vdd} v(xdut.xr4_6_qb)=0 v(xdut.xr4_7_q)=0 v(xdut.xr4_7_qb)={vdd}
.ic v(xdut.xr5_0_q)=0 v(xdut.xr5_0_qb)={vdd} v(xdut.xr5_1_q)={vdd} v(xdut.xr5_1_qb)=0 v(xdut.xr5_2_q)=0 v(xdut.xr5_2_qb)={vdd} v(xdut.xr5_3_q)={vdd} v(xdut.xr5_3_qb)=0
.ic v(xdut.xr5_4_q)=0 v(xdut.xr5_4_qb)={vdd} v(xdut.xr5_5_q)={vdd} v(xdut.xr5_5_qb)=0 v(xdut.xr5_6_q)=0 v(xdut.xr5_6_qb)={vdd} v(xdut.xr5_7_q)={vdd} v(xdut.xr5_7_qb)=0
.ic v(xdut.xr6_0_q)={vdd} v(xdut.xr6_0_qb)=0 v(xdut.xr6_1_q)=0 v(xdut.xr6_1_qb)={vdd} v(xdut.xr6_2_q)={vdd} v(xdut.xr6_2_qb)=0 v(xdut.xr6_3_q)=0 v(xdut.xr6_3_qb)={vdd}
.ic v(xdut.xr6_4_q)={vdd} v(xdut.xr6_4_qb)=0 v(xdut.xr6_5_q)=0 v(xdut.xr6_5_qb)={vdd} v(xdut.xr6_6_q)={vdd} v(xdut.xr6_6_qb)=0 v(xdut.xr6_7_q)=0 v(xdut.xr6_7_qb)={vdd}
.ic v(xdut.xr7_0_q)=0 v(xdut.xr7_0_qb)={vdd} v(xdut.xr7_1_q)={vdd} v(xdut.xr7_1_qb)=0 v(xdut.xr7_2_q)=0 v(xdut.xr7_2_qb)={vdd} v(xdut.xr7_3_q)={vdd} v(xdut.xr7_3_qb)=0
.ic v(xdut.xr7_4_q)=0 v(xdut.xr7_4_qb)={vdd} v(xdut.xr7_5_q)={vdd} v(xdut.xr7_5_qb)=0 v(xdut.xr7_6_q)=0 v(xdut.xr7_6_qb)={vdd} v(xdut.xr7_7_q)={vdd} v(xdut.xr7_7_qb)=0

.control
set num_threads=1
tran 10p $&stop_time 0 $&max_stepv
let wrong = 0
let bits = 0

* Read of row 0
meas tran wl_fall0 when v(wl0)=$&half fall=2
let sample = wl_fall0 - sample_beforev
meas tran dout0_0 find v(dout0) at=$&sample
meas tran dout0_1 find v(dout1) at=$&sample
meas tran dout0_2 find v(dout2) at=$&sample
meas tran dout0_3 find v(dout3) at=$&sample
meas tran dout0_4 find v(dout4) at=$&sample
meas tran dout0_5 find v(dout5) at=$&sample
meas tran dout0_6 find v(dout6) at=$&sample
meas tran dout0_7 find v(dout7) at=$&sample
let wrong = wrong + (dout0_0 gt low) + (dout0_1 lt high) + (dout0_2 gt low) + (dout0_3 lt high) + (dout0_4 gt low) + (dout0_5 lt high) + (dout0_6 gt low) + (dout0_7 lt high)
let bits = bits + 8
echo "checkerboard read of row 0 at" $&sample "s, DOUT0 to DOUT7:" $&dout0_0 $&dout0_1 $&dout0_2 $&dout0_3 $&dout0_4 $&dout0_5 $&dout0_6 $&dout0_7

* Read of row 1
meas tran wl_fall1 when v(wl1)=$&half fall=2
let sample = wl_fall1 - sample_beforev
meas tran dout1_0 find v(dout0) at=$&sample
meas tran dout1_1 find v(dout1) at=$&sample
meas tran dout1_2 find v(dout2) at=$&sample
meas tran dout1_3 find v(dout3) at=$&sample
meas tran dout1_4 find v(dout4) at=$&sample
meas tran dout1_5 find v(dout5) at=$&sample
meas tran dout1_6 find v(dout6) at=$&sample
meas tran dout1_7 find v(dout7) at=$&sample
let wrong = wrong + (dout1_0 lt high) + (dout1_1 gt low) + (dout1_2 lt high) + (dout1_3 gt low) + (dout1_4 lt high) + (dout1_5 gt low) + (dout1_6 lt high) + (dout1_7 gt low)
let bits = bits + 8
echo "checkerboard read of row 1 at" $&sample "s, DOUT0 to DOUT7:" $&dout1_0 $&dout1_1 $&dout1_2 $&dout1_3 $&dout1_4 $&dout1_5 $&dout1_6 $&dout1_7

* Read of row 2
meas tran wl_fall2 when v(wl2)=$&half fall=2
let sample = wl_fall2 - sample_beforev
meas tran dout2_0 find v(dout0) at=$&sample
meas tran dout2_1 find v(dout1) at=$&sample
meas tran dout2_2 find v(dout2) at=$&sample
meas tran dout2_3 find v(dout3) at=$&sample
meas tran dout2_4 find v(dout4) at=$&sample
meas tran dout2_5 find v(dout5) at=$&sample
meas tran dout2_6 find v(dout6) at=$&sample
meas tran dout2_7 find v(dout7) at=$&sample
let wrong = wrong + (dout2_0 gt low) + (dout2_1 lt high) + (dout2_2 gt low) + (dout2_3 lt high) + (dout2_4 gt low) + (dout2_5 lt high) + (dout2_6 gt low) + (dout2_7 lt high)
let bits = bits + 8
echo "checkerboard read of row 2 at" $&sample "s, DOUT0 to DOUT7:" $&dout2_0 $&dout2_1 $&dout2_2 $&dout2_3 $&dout2_4 $&dout2_5 $&dout2_6 $&dout2_7

* Read of row 3
meas tran wl_fall3 when v(wl3)=$&half fall=2
let sample = wl_fall3 - sample_beforev
meas tran dout3_0 find v(dout0) at=$&sample
meas tran dout3_1 find v(dout1) at=$&sample
meas tran dout3_2 find v(dout2) at=$&sample
meas tran dout3_3 find v(dout3) at=$&sample
meas tran dout3_4 find v(dout4) at=$&sample
meas tran dout3_5 find v(dout5) at=$&sample
meas tran dout3_6 find v(dout6) at=$&sample
meas tran dout3_7 find v(dout7) at=$&sample
let wrong = wrong + (dout3_0 lt high) + (dout3_1 gt low) + (dout3_2 lt high) + (dout3_3 gt low) + (dout3_4 lt high) + (dout3_5 gt low) + (dout3_6 lt high) + (dout3_7 gt low)
let bits = bits + 8
echo "checkerboard read of row 3 at" $&sample "s, DOUT0 to DOUT7:" $&dout3_0 $&dout3_1 $&dout3_2 $&dout3_3 $&dout3_4 $&dout3_5 $&dout3_6 $&dout3_7

* Read of row 4
meas tran wl_fall4 when v(wl4)=$&half fall=2
let sample = wl_fall4 - sample_beforev
meas tran dout4_0 find v(dout0) at=$&sample
meas tran dout4_1 find v(dout1) at=$&sample
meas tran dout4_2 find v(dout2) at=$&sample
meas tran dout4_3 find v(dout3) at=$&sample
meas tran dout4_4 find v(dout4) at=$&sample
meas tran dout4_5 find v(dout5) at=$&sample
meas tran dout4_6 find v(dout6) at=$&sample
meas tran dout4_7 find v(dout7) at=$&sample
let wrong = wrong + (dout4_0 gt low) + (dout4_1 lt high) + (dout4_2 gt low) + (dout4_3 lt high) + (dout4_4 gt low) + (dout4_5 lt high) + (dout4_6 gt low) + (dout4_7 lt high)
let bits = bits + 8
echo "checkerboard read of row 4 at" $&sample "s, DOUT0 to DOUT7:" $&dout4_0 $&dout4_1 $&dout4_2 $&dout4_3 $&dout4_4 $&dout4_5 $&dout4_6 $&dout4_7

* Read of row 5
meas tran wl_fall5 when v(wl5)=$&half fall=2
let sample = wl_fall5 - sample_beforev
meas tran dout5_0 find v(dout0) at=$&sample
meas tran dout5_1 find v(dout1) at=$&sample
meas tran dout5_2 find v(dout2) at=$&sample
meas tran dout5_3 find v(dout3) at=$&sample
meas tran dout5_4 find v(dout4) at=$&sample
meas tran dout5_5 find v(dout5) at=$&sample
meas tran dout5_6 find v(dout6) at=$&sample
meas tran dout5_7 find v(dout7) at=$&sample
let wrong = wrong + (dout5_0 lt high) + (dout5_1 gt low) + (dout5_2 lt high) + (dout5_3 gt low) + (dout5_4 lt high) + (dout5_5 gt low) + (dout5_6 lt high) + (dout5_7 gt low)
let bits = bits + 8
echo "checkerboard read of row 5 at" $&sample "s, DOUT0 to DOUT7:" $&dout5_0 $&dout5_1 $&dout5_2 $&dout5_3 $&dout5_4 $&dout5_5 $&dout5_6 $&dout5_7

* Read of row 6
meas tran wl_fall6 when v(wl6)=$&half fall=2
let sample = wl_fall6 - sample_beforev
meas tran dout6_0 find v(dout0) at=$&sample
meas tran dout6_1 find v(dout1) at=$&sample
meas tran dout6_2 find v(dout2) at=$&sample
meas tran dout6_3 find v(dout3) at=$&sample
meas tran dout6_4 find v(dout4) at=$&sample
meas tran dout6_5 find v(dout5) at=$&sample
meas tran dout6_6 find v(dout6) at=$&sample
meas tran dout6_7 find v(dout7) at=$&sample
let wrong = wrong + (dout6_0 gt low) + (dout6_1 lt high) + (dout6_2 gt low) + (dout6_3 lt high) + (dout6_4 gt low) + (dout6_5 lt high) + (dout6_6 gt low) + (dout6_7 lt high)
let bits = bits + 8
echo "checkerboard read of row 6 at" $&sample "s, DOUT0 to DOUT7:" $&dout6_0 $&dout6_1 $&dout6_2 $&dout6_3 $&dout6_4 $&dout6_5 $&dout6_6 $&dout6_7

* Read of row 7
meas tran wl_fall7 when v(wl7)=$&half fall=2
let sample = wl_fall7 - sample_beforev
meas tran dout7_0 find v(dout0) at=$&sample
meas tran dout7_1 find v(dout1) at=$&sample
meas tran dout7_2 find v(dout2) at=$&sample
meas tran dout7_3 find v(dout3) at=$&sample
meas tran dout7_4 find v(dout4) at=$&sample
meas tran dout7_5 find v(dout5) at=$&sample
meas tran dout7_6 find v(dout6) at=$&sample
meas tran dout7_7 find v(dout7) at=$&sample
let wrong = wrong + (dout7_0 lt high) + (dout7_1 gt low) + (dout7_2 lt high) + (dout7_3 gt low) + (dout7_4 lt high) + (dout7_5 gt low) + (dout7_6 lt high) + (dout7_7 gt low)
let bits = bits + 8
echo "checkerboard read of row 7 at" $&sample "s, DOUT0 to DOUT7:" $&dout7_0 $&dout7_1 $&dout7_2 $&dout7_3 $&dout7_4 $&dout7_5 $&dout7_6 $&dout7_7

* Lowest DOUT read as 1 and highest read as 0, the post script's dout_one_least_mv and dout_zero_greatest_mv
compose ones values dout0_1 dout0_3 dout0_5 dout0_7 dout1_0 dout1_2 dout1_4 dout1_6 dout2_1 dout2_3 dout2_5 dout2_7 dout3_0 dout3_2 dout3_4 dout3_6 dout4_1 dout4_3 dout4_5 dout4_7 dout5_0 dout5_2 dout5_4 dout5_6 dout6_1 dout6_3 dout6_5 dout6_7 dout7_0 dout7_2 dout7_4 dout7_6
compose zeros values dout0_0 dout0_2 dout0_4 dout0_6 dout1_1 dout1_3 dout1_5 dout1_7 dout2_0 dout2_2 dout2_4 dout2_6 dout3_1 dout3_3 dout3_5 dout3_7 dout4_0 dout4_2 dout4_4 dout4_6 dout5_1 dout5_3 dout5_5 dout5_7 dout6_0 dout6_2 dout6_4 dout6_6 dout7_1 dout7_3 dout7_5 dout7_7
let one_least = vecmin(ones)
let zero_greatest = vecmax(zeros)
set numdgt=10
print one_least zero_greatest

echo "wrong bits:" $&wrong
echo "bits compared:" $&bits
quit
.endc
.end
