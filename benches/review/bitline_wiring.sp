Wiring capacitance of BL and BLB with the devices taken out
* Make this netlist first from the R+C extraction with every transistor taken out:
*   grep -v sky130_fd_pr build/extracted/wiscell_column16.spice > build/column16_wires.spice
.include build/column16_wires.spice

vbl bl 0 dc 0 ac 1
vblb blb 0 dc 0 ac 0
vss vss 0 0
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb 0 vss wiscell_column16

.control
set num_threads=1
let f = 10e6
ac lin 1 10e6 10e6
let c_bl = abs(imag(vbl#branch)) / (2 * pi * f) * 1e15
echo "bl_wiring_ff = $&c_bl"
* The current that BL's swing drives into BLB's source is the wiring between the two lines
let c_between = abs(imag(vblb#branch)) / (2 * pi * f) * 1e15
echo "bl_blb_wiring_ff = $&c_between"
alter vbl ac = 0
alter vblb ac = 1
ac lin 1 10e6 10e6
let c_blb = abs(imag(vblb#branch)) / (2 * pi * f) * 1e15
echo "blb_wiring_ff = $&c_blb"
.endc
.end
