# Run-time budget

Each line of the plan's budget gets a measured figure once its part exists. Times are wall-clock on two cores (`taskset -c 0,1`), with the run's date and commit.

| Budget | Plan | Measured | Run |
|---|---|---|---|
| CI, whole `.ci/run` from a clean clone with an empty HOME | 60 min on 2 cores, aim for 40 | 14.2 min (850 s): pytest 36 s (359 tests), sign-off spec 599 s and faults 206 s, with the column slice and its three faults | 2026-12-24, commit f78d1cb, `taskset -c 0,1`, with pytest and klayout already installed. With the periphery cells and before the column (commit 1b53b60) it took 12.3 min (740 s), and before the periphery (commit 8eaee37) 15.1 min (908 s) |
| One whole `signoff run -j 2` | no line yet | 15.4 min (925 s, `make` included): drc, lvs, pex and lef of nine cells with the column slice in 24 s, spec 683 s (147 bench runs), faults 241 s (poly_diff_spacing, pulldown_equals_access with 21 snm runs, and the column's bl_blb_short_lvs, tap_strip_removed and guard_ring_removed) | 2026-12-24, commit 21bed2d, `taskset -c 0,1`. Before the column and the periphery (commit aad0caf) it took 12.8 min (766 s) |
| One signoff bench run | about 1 s for a DC bench on a bitcell | snm 11.6 s, ncurve 1.7 s, write 1.9 s, retention 7.0 s, each one run at tt on the extracted bitcell, on one core | 2026-12-24, commit aad0caf, `taskset -c 0`, `signoff sim signoff/wiscell.toml BENCH --corner tt --samples 0` |
| One periphery bench run, not in the plan's list | a column transient a few seconds | about 88 s a run on the schematics: 21 runs took 30.9 CPU minutes (8.6 minutes on four cores). Sign-off runs it at four corners for the row write_driver_low | 2026-12-24, commit 3c83d31, `taskset -c 0-3 signoff sim signoff/wiscell.toml periphery --schematic --samples 0` |
| Bench runs per sign-off | about 7 benches x 21 corners, 40 mismatch samples, 5 pattern runs | 143 bitcell runs: snm and retention at 21 corners and 40 samples each, write at 21 corners; 534 s in all on two cores. The column and pattern benches are not built yet | 2026-12-24, commit aad0caf, `taskset -c 0,1` |
| Pattern run | 4 to 12 min for 48 cycles | not measured yet, because the array is not built | |
| `make characterise`, not in CI | no line | 10.3 min (620 s) for the four benches at 21 corners with fine steps | 2026-12-24, commit 8eaee37, `taskset -c 2-7` (six cores) |
| `make mc`, not in CI | no line | 16.3 min (977 s) for 500 snm runs | 2026-12-24, commit aad0caf, `taskset -c 2-7` (six cores) |

The snm bench takes about ten times the plan's line for a DC bench, because its second method bisects the noise voltage to 1 mV for each sign of the noise, read and hold, with one DC sweep of the loop at each step. The whole sign-off took 15.4 of CI's 60 minutes with the column slice and before the column and pattern benches exist. The drc, lvs, pex and lef checks of the nine cells, the column included, took 24 s, and the column's three faults had all ended 15 s into the faults check, whose 241 s go mostly to pulldown_equals_access and its 21 snm runs.
