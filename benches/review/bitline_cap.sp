Bit-line capacitance of the extracted column slice
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
* Run `signoff extract signoff/wiscell.toml wiscell_column16` first, which writes this netlist
.include build/extracted/wiscell_column16.spice
.param vdd=1.8
.option temp=27

* Standby controls with the precharge, equaliser, pull-up and driver off
vdd vdd 0 {vdd}
vss vss 0 0
vpre pre_b 0 {vdd}
veq eq_b 0 {vdd}
vdr dr_b 0 {vdd}
vwe we 0 0
vdin din 0 0
cdout dout 0 5f
vbl bl 0 dc {vdd} ac 1
vblb blb 0 dc {vdd} ac 0

* Word-lines low
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b eq_b dr_b we din dout bl blb vdd vss wiscell_column16

.control
set num_threads=1
let f = 10e6
foreach level 1.8 0.9
  * Probe BL, then BLB, at each level
  alter vbl dc = $level
  alter vblb dc = $level
  alter vbl ac = 1
  alter vblb ac = 0
  ac lin 1 10e6 10e6
  let c_bl = abs(imag(vbl#branch)) / (2 * pi * f) * 1e15
  echo "bl_ff_at_$level = $&c_bl"
  alter vbl ac = 0
  alter vblb ac = 1
  ac lin 1 10e6 10e6
  let c_blb = abs(imag(vblb#branch)) / (2 * pi * f) * 1e15
  echo "blb_ff_at_$level = $&c_blb"
end
.endc
.end
