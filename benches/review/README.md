# Review probes

The decks in this folder are short ngspice probes. Each checks one case of the design review table, or measures a bench's figures a second way, on one block at one corner with the kit's combined models. They are not sign-off benches, and neither CI nor `make` runs them.

Run each from the project root after `make`, for example `ngspice -b benches/review/equaliser.sp`. Each deck loads the kit's models from `$PDK_ROOT/sky130A`, which ngspice expands from the environment, so `PDK_ROOT` must be set. A deck that includes an extraction needs `signoff extract` first, as the table says. Each deck prints its figures in the ngspice log.

| Deck | Case | Setup | Prints |
|---|---|---|---|
| `short_precharge.sp` | a read right after a write with too short a PRE_B pulse (design review table, row 17) | tt, 1.8 V, 27 C, schematic bitcell. A write of 0 has left BL at 0 V and BLB at VDD, each on 25 fF. PRE_B pulses low through a 1 um precharge pMOS on each line, then WL of a cell that holds 1 rises for 2 ns. | BL as WL rises through VDD/2, and Q of the cell after WL falls, for PRE_B pulses of 0.05 ns and 1 ns |
| `floating_blb.sp` | DOUT held on a bit-line that nothing drives (design review table, row 18) | ff, 1.98 V, 125 C. BLB on 25 fF floats after WL falls and DR_B rises. From 0.55 V it is pulled up by an off 1 um precharge pMOS and the access devices of the 15 other cells with QB high. From VDD it is pulled down by the same access devices with QB low. The 15 access devices are drawn as one device 15 x 0.42 um wide. | time for BLB to move 100 mV up and down, and both levels at 10 us |
| `equaliser.sp` | a lone pMOS equaliser from one line at 0 V and the other at VDD (design review table, row 19) | ss, 1.62 V, -40 C, where the devices are slowest near mid-rail. Each line is on 25 fF, and the equaliser turns on at 0.1 ns. | BL and BLB at 2 ns and 20 ns with the lone 1 um pMOS, and at 2 ns with a 1 um nMOS beside it |
| `sense_load.sp` | timing at one DOUT load (design review table, row 20) | ss, 1.62 V, 125 C. A LO-skewed inverter (pMOS 0.42/0.15, nMOS 2/0.15) is driven by a BLB that falls from VDD to 0 in 0.5 ns. | rising delay at VDD/2 and 20 to 80 % slew of DOUT into 5 fF and 20 fF |
| `periphery_meas.sp` | the periphery bench's figures measured a second way | tt, schematic cells. The periphery bench's circuit and stimulus, with ngspice's `meas` in place of the post script. | the bench's figures at tt other than `driver_low_mv`, with the fall and the restore of each of the two writes |
| `bitline_cap.sp` | whether BL and BLB of the column slice carry equal loads | tt, the slice's R+C extraction (run `signoff extract signoff/wiscell.toml wiscell_column16` first). Each line is probed at 10 MHz with its devices and wiring, the controls off and every WL low. | small-signal capacitance of each line at VDD and at VDD/2 |
| `bitline_wiring.sp` | the wiring figures of `python -m wiscell wiring` measured a second way | the slice's R+C extraction with every transistor taken out, so that only its resistors and capacitors remain. Make that netlist first, after `signoff extract signoff/wiscell.toml wiscell_column16`, with `grep -v sky130_fd_pr build/extracted/wiscell_column16.spice > build/column16_wires.spice`. | the wiring capacitance of each line by the probe of `bitline_cap.sp`, and the wiring between BL and BLB |
| `column_hand.sp` | the parts of the column benches' hand calculations | tt, 1.8 V, 27 C, the slice's R+C extraction (run `signoff extract signoff/wiscell.toml wiscell_column16` first) and the schematic cells | the sense threshold, the cell current, the capacitance of BLB, DOUT and the control lines, the inverter's rising edge at the hand slope, and the standby current of a bitcell and of the periphery cells, with the hand access, read energy and leakage |
| `array_cycles.sp` | the pattern bench's budget before its cycle was fixed (design review table, row 28) | tt, the array's C extraction (run `signoff extract signoff/wiscell.toml wiscell_array8x8` first). Row 0 and row 1 are written with a checkerboard and then read, four 5 ns cycles of the column's read timing with a 50 ps maximum step. | DOUT of every column at each read, 50 ps before its WL falls. The run time, measured outside ngspice, is the budget's figure. |
| `pattern_meas.sp` | the pattern bench's post script measured a second way | tt, the array's C extraction (run `signoff extract signoff/wiscell.toml wiscell_array8x8` first). The bench's stimulus for the checkerboard's 16 cycles. The deck is written by `benches/pattern_deck.py` (`make decks`). | DOUT of every column at each checkerboard read, 50 ps before its WL falls as ngspice's `meas` finds it, the lowest DOUT read as 1 and the highest read as 0, and the count of wrong bits and of bits compared |
