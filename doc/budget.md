# Run-time budget

Each line of the plan's budget gets a measured figure once its part exists. Times are wall-clock, with the run's date, commit and cores. CI's budget is for two cores (`taskset -c 0,1`).

| Budget | Plan | Measured | Run |
|---|---|---|---|
| CI, whole `.ci/run` from a clean clone with an empty HOME | 60 min on 2 cores, aim for 40 | 27.4 min (1644 s): pytest 39 s (539 tests), the tap and guard-ring count of the slice and the array, sign-off spec 1407 s (the pattern bench's five runs among them, 69 to 79 s each) and faults 191 s (bl_blb_short_pattern among them) | 2026-12-25, a clean clone of commit 1e79537 with an empty HOME, `taskset -c 0,1`, the other cores idle. On commit 2a321c5 (the same circuits and decks) it took 28.7 min (1722 s): pytest 46 s, spec 1490 s and faults 178 s, while pattern runs used cores 4 to 7. Before the pattern bench, with the periphery at the pitch and the 8x8 array listed (commit d009687) it took 28.0 min (1680 s): pytest 49 s (498 tests), spec 1422 s and faults 201 s, while a whole sign-off ran on two other cores. With the column's benches and before the layout at the pitch (commit 18ebec9) it took 25.7 min (1541 s). With the column slice and before its benches (commit f78d1cb) it took 14.2 min (850 s), with the periphery cells and before the column (commit 1b53b60) 12.3 min (740 s), and before the periphery (commit 8eaee37) 15.1 min (908 s) |
| One whole `signoff run -j 2` | no line yet | 27.4 min (1646 s, after `make`): spec 1463 s (the same 191 bench runs), faults 183 s, drc, lvs, pex and lef of ten cells, the array among them, under 10 s each | 2026-12-24, commit 97e46ca (the layout of d009687), a clean clone, `taskset -c 2,3`, while CI ran on cores 0 and 1. Before the layout at the pitch (commit ebf1534) it took 26.3 min (1575 s, `make` included): spec 1365 s, faults 208 s. With the column slice and before its benches (commit 21bed2d, `taskset -c 0,1`) it took 15.4 min (925 s), of which drc, lvs, pex and lef of nine cells took 24 s and the faults check 241 s, most of it for pulldown_equals_access and its 21 snm runs, while the column's three faults had all ended 15 s into the check. Before the column and the periphery (commit aad0caf) it took 12.8 min (766 s) |
| One signoff bench run | about 1 s for a DC bench on a bitcell | snm 11.6 s, ncurve 1.7 s, write 1.9 s, retention 7.0 s, each one run at tt on the extracted bitcell, on one core | 2026-12-24, commit aad0caf, `taskset -c 0`, `signoff sim signoff/wiscell.toml BENCH --corner tt --samples 0` |
| One periphery bench run, not in the plan's list | a column transient a few seconds | about 88 s a run on the schematics: 21 runs took 30.9 CPU minutes (8.6 minutes on four cores). Sign-off runs it at four corners for the row write_driver_low | 2026-12-24, commit 3c83d31, `taskset -c 0-3 signoff sim signoff/wiscell.toml periphery --schematic --samples 0` |
| One column bench run on the slice's R+C extraction, not in the plan's list | a minute or more a column transient | read 50 s, pullup 23 to 28 s, energy 49 s, leakage 11 s at tt; read took 19.6 CPU minutes for 21 corners (5.3 minutes on four cores), pullup 7.6 CPU minutes (2.2 minutes on four cores). A DC sweep of the whole slice takes about 75 ms a point under sign-off's ngspice settings, so the read bench finds the sense threshold on the lone sense inverter cell, first in 20 mV and then in 0.5 mV steps | 2026-12-24, the decks of commit ebf1534, `signoff sim signoff/wiscell.toml BENCH --corner tt` on one core (`taskset -c 2`, `-c 6` or `-c 7`) and `-j 4` on `taskset -c 2-5` for 21 corners |
| Bench runs per sign-off | about 7 benches x 21 corners, 40 mismatch samples, 5 pattern runs | 196 runs: the bitcell's 143 (snm and retention at 21 corners and 40 samples each, write at 21 corners), the periphery bench at 4 corners, read and pullup at 21 corners each, energy and leakage at tt, and the pattern bench at its 5 corners; spec took 1490 s on two cores, against 1422 s for the other 191 runs in the CI of commit d009687 | 2026-12-25, the CI run of commit 2a321c5 above |
| Pattern run | 4 to 12 min for 48 cycles | 70 to 87 s a run at the five corners of the pattern rows in sign-off (48 cycles of 5 ns, 240 ns, 50 ps maximum step, about 7,300 time points), and 73 to 99 s at each of the 21 corners. With a 10 ps step a run took 306 s at tt and 272 s at ss, 1.62 V, 125 C. Before the bench, four 5 ns cycles of `benches/review/array_cycles.sp` took 16.3 s on one core (commit 561992a) | 2026-12-25, commit 2a321c5: the CI run above for the five corners; `taskset -c 6,7 signoff sim signoff/wiscell.toml pattern -j 2 --samples 0` at the 21 corners (15.5 min, 29.6 CPU minutes); `taskset -c 4,5 ... --at max_step=10p` at two corners |
| Run of the fault bl_blb_short_pattern, not in the plan's list | no line | 15 to 31 s a corner at the five corners (sign-off runs them one at a time): each run stops after 9 of its 48 cycles, at the end of the cycle of its first wrong bit. The faults check took 178 s for all six faults | 2026-12-25, the CI run on a clean clone of commit 2a321c5 above |
| drc and lvs of `wiscell_array8x8`, not in the plan's list | no line | drc 7 s (the kit's KLayout deck and Magic's full rules) and lvs 5 s (728 devices, 46 ports), together with the five cells that it holds | 2026-12-24, commit 561992a, `signoff run --only drc,lvs -j 2` of a configuration that lists the array and its cells, `taskset -c 6,7` |
| `make characterise`, not in CI | no line | 51.8 min (3108 s): the four bitcell benches and the periphery bench, then read and pullup at 21 corners with 2 ps steps, energy and leakage at 21 corners. Before the periphery and column benches (commit 8eaee37) it took 10.3 min (620 s) on six cores | 2026-12-24, commit 52a2b16, `make characterise JOBS=4` under `taskset -c 4-7` (four cores; the bitcell lines use one), while other runs used other cores. In that run the periphery line gave no corner, so it ran at the four corners of write_driver_low. The target now names all 21 corners for it, and no run of the changed target is recorded yet |
| `make mc`, not in CI | no line | 16.3 min (977 s) for 500 snm runs | 2026-12-24, commit aad0caf, `taskset -c 2-7` (six cores) |

The snm bench takes about ten times the plan's line for a DC bench, because its second method bisects the noise voltage to 1 mV for each sign of the noise, read and hold, with one DC sweep of the loop at each step. The read and pullup benches at 21 corners come to about 13.6 minutes on two cores, from their CPU minutes in the column bench line. In the CI run of commit 2a321c5 the pattern bench's five runs took 6.7 core-minutes, under the 16 core-minutes that the four-cycle array run had put them at (its 16.3 s for four cycles, scaled to 48 cycles and five corners). The CI run of commit 1e79537 leaves about 32 of CI's 60 minutes for the views.
