# Review probes

Short ngspice decks that check a case of a plan review on one block at one corner, with the kit's combined models, on the schematics unless the table names an extraction. They are not sign-off benches. Run each from the project root after `make`, for example `ngspice -b benches/review/equaliser.sp`; each prints its figures as `name = value`.

| Deck | Case | Prints |
|---|---|---|
| `short_precharge.sp` | a read right after a write with too short a PRE_B pulse | Q of a cell that held 1, after PRE_B pulses of 0.05 ns and 1 ns |
| `floating_blb.sp` | DOUT held on a bit-line that nothing drives | time for a floating BLB to move 100 mV up and down |
| `equaliser.sp` | a lone pMOS equaliser from one line at 0 V and the other at VDD | BL and BLB at 2 ns and 20 ns, with and without an nMOS beside the pMOS |
| `sense_load.sp` | timing at one DOUT load | rising delay and slew of the sense inverter into 5 fF and 20 fF |
| `periphery_meas.sp` | the periphery bench's figures measured a second way | the same figures at tt, measured by ngspice's `meas` (run after `make`) |
| `bitline_cap.sp` | whether BL and BLB of the column slice carry equal loads | small-signal capacitance of each line at tt, at VDD and at VDD/2, on the R+C extraction (run `signoff extract signoff/wiscell.toml wiscell_column16` first) |
| `bitline_wiring.sp` | the wiring figures of `python -m wiscell wiring` measured a second way | the same probe on the extracted slice with every transistor taken out, and the wiring between BL and BLB |
| `column_hand.sp` | the parts of the column benches' hand calculations | at tt: the sense threshold, the cell current, the capacitance of BLB, DOUT and the control lines, the inverter's rising edge at the hand slope, and the standby current of a bitcell and of the periphery cells, with the hand access, read energy and leakage (run `make` and `signoff extract signoff/wiscell.toml wiscell_column16` first) |
| `array_cycles.sp` | the pattern bench's budget before its cycle is fixed | DOUT of every column at two row reads after two row writes of a checkerboard, four 5 ns cycles at tt with a 50 ps maximum step, on the array's C extraction (run `signoff extract signoff/wiscell.toml wiscell_array8x8` first); its run time is the budget's figure |
| `pattern_meas.sp` | the pattern bench's post script measured a second way | DOUT of every column at each checkerboard read, 50 ps before its WL falls as ngspice's `meas` finds it, with the count of wrong bits and of bits compared, at tt on the array's C extraction (written by `benches/pattern_deck.py`; run `signoff extract signoff/wiscell.toml wiscell_array8x8` first) |
