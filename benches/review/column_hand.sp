Parts of the column's read access, read energy and standby leakage, for their hand calculations
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
* Run `signoff extract signoff/wiscell.toml wiscell_column16` first, which writes this netlist
.include build/extracted/wiscell_column16.spice
.include build/spice/wiscell_bitcell.spice
.include build/spice/wiscell_precharge.spice
.include build/spice/wiscell_write_driver.spice
.include build/spice/wiscell_sense_inverter.spice
.include build/spice/wiscell_bitline_pullup.spice
.param vdd=1.8
.param ramp=0.5n
.option temp=27

* The column with the precharge, equaliser, pull-up and driver off, and BL and BLB held by sources
vdd vdd 0 {vdd}
vss vss 0 0
vpre pre_b 0 dc {vdd} ac 0
veq eq_b 0 {vdd}
vdr dr_b 0 dc {vdd} ac 0
vwe we 0 0
vdin din 0 0
vwl15 wl15 0 dc 0 ac 0
vbl bl 0 {vdd}
vblb blb 0 dc {vdd} ac 0 pwl(0 {vdd} 0.1n {vdd} {0.1n + ramp} 0)
* DOUT's probe reaches it through a 1 F capacitor, open at DC and a short at 10 MHz
vdout dout_probe 0 dc 0 ac 0
cblock dout_probe dout 1
cdout dout 0 5f
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_b eq_b dr_b we din dout bl blb vdd vss wiscell_column16

* Row 15 holds 1, every other row 0, as in the read bench's read of 1
.nodeset v(xcol.xr15_q)={vdd} v(xcol.xr15_qb)=0
.nodeset v(xcol.xr0_q)=0 v(xcol.xr0_qb)={vdd} v(xcol.xr1_q)=0 v(xcol.xr1_qb)={vdd} v(xcol.xr2_q)=0 v(xcol.xr2_qb)={vdd} v(xcol.xr3_q)=0 v(xcol.xr3_qb)={vdd}
.nodeset v(xcol.xr4_q)=0 v(xcol.xr4_qb)={vdd} v(xcol.xr5_q)=0 v(xcol.xr5_qb)={vdd} v(xcol.xr6_q)=0 v(xcol.xr6_qb)={vdd} v(xcol.xr7_q)=0 v(xcol.xr7_qb)={vdd}
.nodeset v(xcol.xr8_q)=0 v(xcol.xr8_qb)={vdd} v(xcol.xr9_q)=0 v(xcol.xr9_qb)={vdd} v(xcol.xr10_q)=0 v(xcol.xr10_qb)={vdd} v(xcol.xr11_q)=0 v(xcol.xr11_qb)={vdd}
.nodeset v(xcol.xr12_q)=0 v(xcol.xr12_qb)={vdd} v(xcol.xr13_q)=0 v(xcol.xr13_qb)={vdd} v(xcol.xr14_q)=0 v(xcol.xr14_qb)={vdd}

* Leakage parts on the schematics, each on supplies of its own
vdd_cell vdd_cell 0 {vdd}
vbl_cell bl_cell 0 {vdd}
vblb_cell blb_cell 0 {vdd}
xcell bl_cell blb_cell 0 vdd_cell 0 wiscell_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
vdd_per vdd_per 0 {vdd}
vbl_per bl_per 0 {vdd}
vblb_per blb_per 0 {vdd}
vdin_per din_per 0 0
xpc bl_per blb_per 0 vdd_per vdd_per 0 wiscell_precharge
xwd bl_per blb_per 0 din_per vdd_per 0 wiscell_write_driver
xsi blb_per dout_per vdd_per 0 bl_per din_per wiscell_sense_inverter
xpu bl_per blb_per vdd_per vdd_per 0 wiscell_bitline_pullup

.control
set num_threads=1
* Figures are kept in variables, which outlive the plot of each analysis
let w_now = 2 * pi * 10e6
set w = "$&w_now"

* Switching point of the sense inverter in the column
dc vblb 0 1.8 1m
meas dc threshold_v when v(dout)=0.9 fall=1
let vth_now = threshold_v
set vth = "$&vth_now"

* Cell current from BLB at VDD and at the threshold
alter vwl15 dc = 1.8
op
let cell_hi_now = -i(vblb)
set cell_hi = "$&cell_hi_now"
alter vblb dc = $vth
op
let cell_lo_now = -i(vblb)
set cell_lo = "$&cell_lo_now"
alter vwl15 dc = 0
let cell_hi_ua = $cell_hi * 1e6
let cell_lo_ua = $cell_lo * 1e6
echo "cell_ua_at_vdd = $&cell_hi_ua"
echo "cell_ua_at_vth = $&cell_lo_ua"

* BLB capacitance at VDD and at VDD/2
alter vblb ac = 1
alter vblb dc = 1.8
ac lin 1 10e6 10e6
let c_hi_now = abs(imag(vblb#branch)) / $w
set c_hi = "$&c_hi_now"
alter vblb dc = 0.9
ac lin 1 10e6 10e6
let c_blb_now = ($c_hi + abs(imag(vblb#branch)) / $w) / 2
set c_blb = "$&c_blb_now"
alter vblb ac = 0
alter vblb dc = 1.8
let fall_now = $c_blb * (1.8 - $vth) / (($cell_hi + $cell_lo) / 2)
set fall = "$&fall_now"
let c_blb_ff = $c_blb * 1e15
let fall_ns = $fall * 1e9
echo "c_blb_ff = $&c_blb_ff"
echo "fall_ns = $&fall_ns"

* Each control line and DOUT: small-signal capacitance at 0 V and at VDD, averaged
alter vpre ac = 1
alter vpre dc = 0
ac lin 1 10e6 10e6
let c_lo_now = abs(imag(vpre#branch)) / $w
set c_lo = "$&c_lo_now"
alter vpre dc = 1.8
ac lin 1 10e6 10e6
let c_pre_now = ($c_lo + abs(imag(vpre#branch)) / $w) / 2
set c_pre = "$&c_pre_now"
alter vpre ac = 0
alter vwl15 ac = 1
ac lin 1 10e6 10e6
let c_lo_now = abs(imag(vwl15#branch)) / $w
set c_lo = "$&c_lo_now"
alter vwl15 dc = 1.8
ac lin 1 10e6 10e6
let c_wl_now = ($c_lo + abs(imag(vwl15#branch)) / $w) / 2
set c_wl = "$&c_wl_now"
alter vwl15 dc = 0
alter vwl15 ac = 0
alter vdr ac = 1
alter vdr dc = 0
ac lin 1 10e6 10e6
let c_lo_now = abs(imag(vdr#branch)) / $w
set c_lo = "$&c_lo_now"
alter vdr dc = 1.8
ac lin 1 10e6 10e6
let c_dr_now = ($c_lo + abs(imag(vdr#branch)) / $w) / 2
set c_dr = "$&c_dr_now"
alter vdr ac = 0
* DOUT with BLB at VDD (DOUT low) and at 0 V (DOUT high), its 5 fF load included
alter vdout ac = 1
ac lin 1 10e6 10e6
let c_lo_now = abs(imag(vdout#branch)) / $w
set c_lo = "$&c_lo_now"
alter vblb dc = 0
ac lin 1 10e6 10e6
let c_dout_now = ($c_lo + abs(imag(vdout#branch)) / $w) / 2
set c_dout = "$&c_dout_now"
alter vblb dc = 1.8
alter vdout ac = 0
let c_pre_b_ff = $c_pre * 1e15
let c_wl15_ff = $c_wl * 1e15
let c_dr_b_ff = $c_dr * 1e15
let c_dout_ff = $c_dout * 1e15
echo "c_pre_b_ff = $&c_pre_b_ff"
echo "c_wl15_ff = $&c_wl15_ff"
echo "c_dr_b_ff = $&c_dr_b_ff"
echo "c_dout_ff = $&c_dout_ff"
let read_hand = ($c_blb + $c_dout + $c_pre + $c_wl + $c_dr) * 1.8 * 1.8 * 1e15
echo "read_hand_fj = $&read_hand"

* Leakage parts, DIN low then high
op
let cell_leak_now = -(i(vdd_cell) + i(vbl_cell) + i(vblb_cell)) * 1e12
set cell_leak = "$&cell_leak_now"
let per0_now = -(i(vdd_per) + i(vbl_per) + i(vblb_per) + i(vdin_per)) * 1e12
set per0 = "$&per0_now"
alter vdin_per dc = 1.8
op
let per1_now = -(i(vdd_per) + i(vbl_per) + i(vblb_per) + i(vdin_per)) * 1e12
set per1 = "$&per1_now"
echo "cell_leak_pa = $cell_leak"
echo "periphery_leak_din0_pa = $per0"
echo "periphery_leak_din1_pa = $per1"
let hand0 = (16 * $cell_leak + $per0) / 1000
let hand1 = (16 * $cell_leak + $per1) / 1000
echo "leakage_hand_din0_na = $&hand0"
echo "leakage_hand_din1_na = $&hand1"

* BLB driven down at the hand slope: from VDD to 0 in ramp = VDD C / I
let ramp_s = 1.8 * $fall / (1.8 - $vth)
alterparam ramp = $&ramp_s
reset
* Open the 1 F probe capacitor, which would hold DOUT at its DC level in the transient
alter cblock = 1e-21
tran 1p 3n
meas tran t_th when v(blb)=$vth fall=1
meas tran t_dout when v(dout)=0.9 rise=1
let inverter_ns = (t_dout - t_th) * 1e9
let access_hand = $fall * 1e9 + inverter_ns
echo "inverter_ns = $&inverter_ns"
echo "access_hand_ns = $&access_hand"
.endc
.end
