Sense inverter probe: DOUT rising delay into 5 fF and into 20 fF
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.param vdd=1.62
.option temp=125
.temp 125

vdd vdd 0 {vdd}
vblb blb 0 pwl(0 {vdd} 0.2n {vdd} 0.7n 0)

* LO-skewed inverter into 5 fF
xp5 dout5 blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn5 dout5 blb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
c5 dout5 0 5f

* The same into 20 fF
xp20 dout20 blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn20 dout20 blb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
c20 dout20 0 20f

.control
set num_threads=1
tran 1p 5n
* Delay at VDD/2, slew from 20 to 80 %
meas tran delay_5ff trig v(blb) val=0.81 fall=1 targ v(dout5) val=0.81 rise=1
meas tran delay_20ff trig v(blb) val=0.81 fall=1 targ v(dout20) val=0.81 rise=1
meas tran slew_5ff trig v(dout5) val=0.324 rise=1 targ v(dout5) val=1.296 rise=1
meas tran slew_20ff trig v(dout20) val=0.324 rise=1 targ v(dout20) val=1.296 rise=1
quit
.endc
.end
