# Run-time budget

Each line of the plan's budget gets a measured figure once its part exists. Times are wall-clock, with the run's date, commit and cores. CI's budget is for two cores (`taskset -c 0,1`). Every figure below was measured again on 2026-12-25, after KLU went into the decks of the extracted column, periphery and array, the column's transients went to a 20 ps maximum step, and the periphery bench's sense sweep went to 2 mV steps near its crossing only (user guide, Sign-off time). "Before" is commit 5499725 and "after" commit c941884, which differ in those decks only.

| Budget | Plan | Measured | Run |
|---|---|---|---|
| CI, whole `.ci/run` from a clean clone with an empty HOME | 60 min on 2 cores, aim for 40 | After: 18.6 min (1115 s): pytest 56 s (561 tests), the tap and guard-ring count of the slice and the array, sign-off spec 843 s and faults 207 s. Before: 33.4 min (2004 s): pytest 60 s (545 tests), spec 1742 s and faults 192 s | 2026-12-25, clean clones of commits c941884 and 5499725, each with an empty HOME and two cores of its own (`taskset -c 4,5` and `-c 0,1`), run at the same time while a third CI (the line below) used two more cores, and for the last 14 minutes of the run before, `make characterise` and `make mc` used four. Commit ff7e95a, which widens the periphery bench's sense window by 4 mV and moves no figure, took 17.2 min (1032 s): pytest 51 s, spec 777 s and faults 195 s, on `taskset -c 6,7` while `make characterise` and `make mc` used four other cores. On an idle machine commit 1e79537, whose circuits and decks differ from 5499725's only in comment lines, took 27.4 min (1644 s) |
| CI without the pattern bench, not in the plan's list | no line | 15.2 min (913 s): pytest 63 s, spec 628 s and faults 212 s. The pattern bench therefore costs about 3.4 minutes of CI | 2026-12-25, a clean clone of commit c941884 whose `signoff/wiscell.toml` left out the pattern bench and its fault, run at the same time as the two CIs above on cores 6 and 7. Without the bench the rows pattern and pattern_coverage fail and so do eight tests of `tests/test_pending.py`, so the run is a measurement only |
| Minutes left for the views | no line | 41 minutes under the 60, and 21 minutes under the plan's aim of 40, from the 18.6 minutes of the CI run above | the CI run of commit c941884 above |
| One whole `signoff run -j 2` | no line yet | the sign-off part of the CI run above: spec 843 s (196 bench runs), faults 207 s, and drc, lvs, pex, lef and rebuilt of the ten cells under 10 s each | the CI run of commit c941884 above |
| One signoff bench run | about 1 s for a DC bench on a bitcell | snm 11.0 s, ncurve 0.7 s, write 0.7 s, retention 5.1 s, each one run at tt on the extracted bitcell, on one core | 2026-12-25, commit c941884, `taskset -c 6 signoff sim signoff/wiscell.toml BENCH --corner tt --samples 0 -j 1`, while six other cores ran the CI before and `make characterise` and `make mc` |
| One periphery bench run, not in the plan's list | a column transient a few seconds | After: 21.5 s at tt, 7.2 s at ss, 1.62 V, 125 C and 40.0 s at ss, 1.62 V, -40 C on the extracted cells, against 26.9, 9.1 and 51.2 s for the same deck without KLU. Before (the 901-point sense sweep, no KLU): 233 s at tt, 44 s at ss, 1.62 V, 125 C and 456 s at ss, 1.62 V, -40 C. At the 21 corners: 201 s on two cores (6.5 core-minutes) after, 1803 s (58.4 core-minutes) before | 2026-12-25, one core each, the deck as signoff wrote it run again with `ngspice -b` under sign-off's start-up file, with and without its KLU line, the two side by side while other runs used the other cores. The 21-corner runs are those of the user guide's Sign-off time |
| One column bench run on the slice's R+C extraction, not in the plan's list | a minute or more a column transient | After (20 ps step, KLU): read 12.0 s, pullup 5.7 s, energy 10.2 s, leakage 3.1 s at tt, and read 10.9 s, pullup 4.9 s, energy 9.3 s at ss, 1.62 V, 125 C. Before (10 ps step, no KLU): read 57.0 s, pullup 24.0 s, energy 37.9 s at tt, read 62.7 s and pullup 28.4 s at ss, 1.62 V, 125 C. At the 21 corners on two cores: read 142 s after and 601 s before, pullup 49 s and 254 s, energy 94 s and 400 s | 2026-12-25, one core each as in the line above; the before figures are the run folders of the CI run of commit 9d11c6e (the decks of 5499725). The 21-corner runs are those of the user guide's Sign-off time |
| Bench runs per sign-off | about 7 benches x 21 corners, 40 mismatch samples, 5 pattern runs | 196 runs: the bitcell's 143 (snm and retention at 21 corners and 40 samples each, write at 21 corners), the periphery bench at 4 corners, read and pullup at 21 corners each, energy and leakage at tt, and the pattern bench at its 5 corners. After, they took 1654 core-seconds: snm 601, pattern 414, read 254, retention 198, pullup 87, periphery 77, write 14, energy 7 and leakage 2. Before, they took 3439 core-seconds: read 1115, snm 577, periphery 566, pattern 529, pullup 415, retention 186, energy 33, write 16 and leakage 2 | the two CI runs above, each run's time from its ngspice start to the end of its post script |
| Pattern run | 4 to 12 min for 48 cycles | After: 103 s at tt and 109 s at ss, 1.62 V, 125 C on one core, against 145 s and 156 s without KLU; 71 to 97 s a run at the five corners of the CI run above; 1098 s on two cores for the 21 corners (35.0 core-minutes), against 1458 s (47.4) before. With a 10 ps step a run took 306 s at tt and 272 s at ss, 1.62 V, 125 C on commit 2a321c5, without KLU | 2026-12-25, as in the periphery line; the 21-corner runs of the user guide's Sign-off time |
| Run of the fault bl_blb_short_pattern, not in the plan's list | no line | 16 to 42 s a corner at the five corners, each run stopping after 9 of its 48 cycles. The faults check took 207 s for all six faults, most of it for pulldown_equals_access and its 21 snm runs | the CI run of commit c941884 above, where the six faults shared the two cores |
| drc and lvs of `wiscell_array8x8`, not in the plan's list | no line | drc 9 s and lvs 8 s for all ten cells, the array (728 devices, 46 ports) among them | the CI run of commit c941884 above |
| `make characterise`, not in CI | no line | 53.8 min (3229 s) on two cores: snm 802 s, read 584 s, pattern 575 s, energy 442 s, retention 297 s, pullup 261 s, periphery 171 s, write 36 s, leakage at tt and at the 21 corners 25 s, ncurve 13 s. Before the changes above (commit 52a2b16, before the periphery bench's 21 corners and the pattern bench) it took 51.8 min (3108 s) under `taskset -c 4-7` on four cores | 2026-12-25, a clean clone of commit c941884, `taskset -c 2,3 make characterise JOBS=2`; CI runs and `make mc` used four other cores for about its first 40 minutes, and the machine was otherwise idle for the rest. The time of each line is from its first ngspice run to its last file |
| `make mc`, not in CI | no line | 39.5 min (2367 s) on two cores for 500 snm runs, with the same statistics as the run on commit aad0caf (read SNM mean 373.87 mV, sigma 18.74 mV, least 306.37 mV at sample 403). On six cores (commit aad0caf) it took 16.3 min (977 s) | 2026-12-25, a clean clone of commit c941884, `taskset -c 4,5 make mc`, while CI runs and `make characterise` used other cores |
| Views configuration | `liberty` about 2 s a corner, its bench a few minutes on 2 cores | no line yet: the views are not built | |
| `make timing`, `make liberty` | outside CI | no line yet: the targets are not written | |

The snm bench is now the largest part of the spec check (601 of 1654 core-seconds) and, through pulldown_equals_access, of the faults check. Its second method bisects the noise voltage to 1 mV for each sign of the noise, read and hold, with one DC sweep of the loop at each step, and KLU slows its small sweeps (user guide, Sign-off time), so it stays as it is. The three CI runs above shared the machine, and an earlier CI run of commit 5499725 under heavier load took 38.7 minutes, so the 60 minutes need the margin that the plan's aim of 40 leaves.
