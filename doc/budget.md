# Run-time budget

Each line of the plan's budget gets a measured figure once its part exists. Times are wall-clock, with the run's date, commit and cores, and CI's budget is for two cores (`taskset -c 0,1`). The Run column names the commit of each figure. Most figures were measured on 2026-12-25 on commit c941884, after KLU went into the decks of the extracted column, periphery and array, the column's transients went to a 20 ps maximum step, and the periphery bench's sense sweep went to 2 mV steps near its crossing only (user guide, Sign-off time). "Before" is commit 5499725. The two commits differ in the read, pullup, energy, periphery and pattern decks and the pattern deck's writer, in a comment line of the leakage, snm, write and retention decks and of `signoff/wiscell.toml`, and in `python -m wiscell steps` with its 16 tests.

| Budget | Plan | Measured | Run |
|---|---|---|---|
| CI, whole `.ci/run` from a clean clone with an empty HOME | 60 min on 2 cores, aim for 40 | After the changes CI took 18.6 min (1115 s). Of that, pytest took 56 s (561 tests), sign-off's spec check 843 s and its faults check 207 s. Before them it took 33.4 min (2004 s), with pytest 60 s (545 tests), spec 1742 s and faults 192 s. | 2026-12-25, clean clones of commits c941884 and 5499725, each with an empty HOME and two cores of its own (`taskset -c 4,5` and `-c 0,1`). The two ran at the same time while a third CI (the line below) used two more cores, and for the last 14 minutes of the run before, `make characterise` and `make mc` used four. Commit ff7e95a, which widens the periphery bench's sense window by 4 mV and moves no figure, took 17.2 min (1032 s) with pytest 51 s, spec 777 s and faults 195 s, on `taskset -c 6,7` while `make characterise` and `make mc` used four other cores. On an idle machine commit 1e79537, whose circuits and decks differ from 5499725's only in comment lines, took 27.4 min (1644 s). Commit aaea089, whose pattern bench reads DOUT at the read bench's bounds, took 13.8 min (825 s) on 2026-12-25, with pytest 41 s (581 tests), spec 630 s and faults 147 s, on `taskset -c 0,1` of a clean clone with an empty HOME while the machine was otherwise idle. Commit fa1f87e, which adds the published-timing bench at five corners and the tests of the xschem symbols and the behavioural models, took 14.3 min (855 s), with pytest 56 s (733 tests), spec 643 s and faults 148 s, on `taskset -c 0,1` of a clean clone with an empty HOME while the pattern bench's 21-corner run held one other core for its first 85 s and two 21-corner runs of the published-timing bench five cores for under a minute. The published-timing bench's five runs took 4 to 5 s each there. Commit 06b6e4d, which adds the Liberty of the array and runs `signoff run signoff/wiscell_views.toml` after the cells' sign-off, took 14.6 min (874 s) on 2026-12-25, with pytest 64 s (820 tests), spec 530 s and faults 145 s for the cells, and the views configuration's checks 128 s in all (its liberty check 3 s, the stand-in bench 62 s and its fault 63 s), on `taskset -c 0,1` of a clean clone with an empty HOME while a second CI used two other cores for its last nine minutes. Commit e62f395, whose published write width is 530 ps and whose published-timing bench writes two rows at the largest input transition, took 28.9 min (1732 s) on 2026-12-26, with pytest 97 s (830 tests), spec 1064 s and faults 253 s for the cells, and the views configuration's spec 157 s and faults 146 s, on `taskset -c 0,1` of a clean clone with an empty HOME while the machine was otherwise idle. Its bench runs took 2104 core-seconds (snm 677, pattern 559, read 277, retention 259, periphery 153, pullup 114, published 37, write 17, energy 8 and leakage 3), against 1654 in the CI run of commit c941884, and pytest took 97 s against 64 s in the run of commit 06b6e4d, so every part ran slower than in the earlier runs and not the published-timing bench alone. Commit d17ba9e, which publishes EQ_B low at 150 ps and whose published-timing bench holds EQ_B low for it before each pull-up read, took 24.4 min (1464 s) on 2026-12-26, with pytest 88 s (851 tests), spec 958 s and faults 190 s for the cells, and the views configuration's spec 106 s and faults 110 s, on `taskset -c 0,1` of a clean clone with an empty HOME while a sign-off of the views configuration used two other cores for its first four minutes. |
| CI without the pattern bench, not in the plan's list | no line | 15.2 min (913 s), with pytest 63 s, spec 628 s and faults 212 s. The pattern bench therefore costs about 3.4 minutes of CI. | 2026-12-25, a clean clone of commit c941884 whose `signoff/wiscell.toml` left out the pattern bench and its fault, run at the same time as the two CIs above on cores 6 and 7. Without the bench the rows pattern and pattern_coverage fail, and so do eight tests of `tests/test_pending.py`, so the run is a measurement only. |
| Minutes left for the views | no line | 41 minutes are left under the 60, and 21 minutes under the plan's aim of 40, when CI shares the machine. On an idle machine 46 and 26 minutes are left. With the timing checks, the behavioural models and the symbols in, 45.7 and 25.7 minutes are left, for the Liberty files, their views configuration and its stand-in bench. With those in, 45.4 and 25.4 minutes are left, for the datasheet and the next release. In the CI run of commit e62f395, in which every part ran slower, 31.1 and 11.1 minutes were left. | the CI runs of commits c941884, aaea089, fa1f87e, 06b6e4d and e62f395 above |
| One whole `signoff run -j 2` | no line yet | The sign-off part of the CI run above took 843 s for spec (196 bench runs) and 207 s for faults. The drc, lvs, pex, lef and rebuilt checks of the ten cells took under 10 s each. | the CI run of commit c941884 above |
| One signoff bench run | about 1 s for a DC bench on a bitcell | On the extracted bitcell at tt, on one core, snm took 11.0 s, ncurve 0.7 s, write 0.7 s and retention 5.1 s. | 2026-12-25, commit c941884, `taskset -c 6 signoff sim signoff/wiscell.toml BENCH --corner tt --samples 0 -j 1`, while six other cores ran the CI before and `make characterise` and `make mc` |
| One periphery bench run, not in the plan's list | a column transient a few seconds | On the extracted cells the bench took 14 s at tt, 5 s at ss, 1.62 V, 125 C and 29 s at ss, 1.62 V, -40 C after the changes. Before them (the 901-point sense sweep, no KLU) it took 132 s, 34 s and 220 s, with the same figures. Run alone with `ngspice -b` on one core, the deck of commit c941884 took 21.5 s, 7.2 s and 40.0 s, and 26.9 s, 9.1 s and 51.2 s without its KLU line. At the 21 corners the bench took 201 s on two cores (6.5 core-minutes) after, and 1803 s (58.4 core-minutes) before. | 2026-12-25. The three-corner runs are `signoff sim signoff/wiscell.toml periphery -j 2 --samples 0` at those corners, on commit 4578db5 (`taskset -c 0,1`) and on a clean clone of commit 5499725 (`taskset -c 4,5`), while other runs used four other cores, each time from the run's command file to its post script's log. The one-core runs are those of the user guide's Solver table, and the 21-corner runs those of its Each bench at the 21 corners, with the deck of commit c941884 after. |
| One column bench run on the slice's R+C extraction, not in the plan's list | a minute or more a column transient | After the changes (20 ps step, KLU) read took 12.0 s, pullup 5.7 s and energy 10.2 s at tt, and read 10.9 s, pullup 4.9 s and energy 9.3 s at ss, 1.62 V, 125 C. The leakage deck has no KLU line and took 3.2 s and 2.8 s in two runs at tt. Before (10 ps step, no KLU) read took 57.0 s, pullup 24.0 s and energy 37.9 s at tt, and read 62.7 s and pullup 28.4 s at ss, 1.62 V, 125 C. At the 21 corners on two cores, read took 142 s after and 601 s before, pullup 49 s and 254 s, and energy 94 s and 400 s. In a second pair of 21-corner runs, read took 100 s after and 375 s before, pullup 33 s and 166 s, and energy 64 s and 285 s. | 2026-12-25. The one-core runs after are those of the user guide's Solver table, on the decks of commit 9ccd98a. The runs before are the run folders of the CI run of commit 9d11c6e, on the decks of 5499725. The first 21-corner pair is that of the user guide's Each bench at the 21 corners. The second pair ran on clean clones of commits 53b38e9 (`taskset -c 2,3`, the 20 ps runs of Time step of the column) and 5499725 (`taskset -c 4,5`), while other runs used four other cores. |
| Bench runs per sign-off | about 7 benches x 21 corners, 40 mismatch samples, 5 pattern runs | A sign-off makes 196 bench runs. The bitcell has 143 (snm and retention at 21 corners and 40 samples each, write at 21 corners), the periphery bench 4, read and pullup 21 each, energy and leakage one each at tt, and the pattern bench 5. After the changes they took 1654 core-seconds (snm 601, pattern 414, read 254, retention 198, pullup 87, periphery 77, write 14, energy 7 and leakage 2). Before, they took 3439 core-seconds (read 1115, snm 577, periphery 566, pattern 529, pullup 415, retention 186, energy 33, write 16 and leakage 2). | the two CI runs above, each run's time from its ngspice start to the end of its post script |
| Pattern run | 4 to 12 min for 48 cycles | A run took 103 s at tt and 109 s at ss, 1.62 V, 125 C on one core, against 145 s and 156 s without KLU. At the five corners of sign-off a run took 71 to 97 s, and 57 to 70 s on an idle machine. The 21 corners took 1098 s on two cores (35.0 core-minutes) after the changes, against 1458 s (47.4) before. With the read bench's DOUT bounds the 21 corners took 700 s on two cores, 51 to 83 s a run. With a 10 ps step a run took 306 s at tt and 272 s at ss, 1.62 V, 125 C, without KLU. With the word-line at the published read width the 21 corners took 1282 s on one core that `make timing` shared, 58 to 207 s a run. | 2026-12-25. The one-core runs are those of the user guide's Solver table (decks of commit 9ccd98a), and the five corners those of the CI run of commit c941884 above. The 21-corner runs before and after are those of the user guide's Each bench at the 21 corners. The run with the read bench's bounds is that of the user guide's Pattern bench, on commit 53b38e9 (`taskset -c 6,7` while other runs used four other cores). The five corners on an idle machine are those of the CI run of commit aaea089. The 10 ps runs are of commit 2a321c5. The run at the published read width is that of the user guide's Pattern bench, on the deck of commit fa1f87e. |
| Run of the fault bl_blb_short_pattern, not in the plan's list | no line | Each run took 16 to 42 s at the five corners and stopped after 9 of its 48 cycles. The faults check took 207 s for all six faults, most of it for pulldown_equals_access and its 21 snm runs. With the stricter DOUT bounds on an idle machine, each run took 11 to 45 s and the faults check 147 s. | the CI runs of commits c941884 and aaea089 above, where the six faults shared the two cores |
| drc and lvs of `wiscell_array8x8`, not in the plan's list | no line | drc took 9 s and lvs 8 s for all ten cells, the array (728 devices, 46 ports) among them. | the CI run of commit c941884 above |
| `make characterise`, not in CI | no line | It took 53.8 min (3229 s) on two cores. Of that, snm took 802 s, read 584 s, pattern 575 s, energy 442 s, retention 297 s, pullup 261 s, periphery 171 s, write 36 s, leakage at tt and at the 21 corners 25 s, and ncurve 13 s. Before the changes above, commit 52a2b16 (before the periphery bench's 21 corners and the pattern bench) took 51.8 min (3108 s) on four cores. | 2026-12-25, a clean clone of commit c941884, `taskset -c 2,3 make characterise JOBS=2`. CI runs and `make mc` used four other cores for about its first 40 minutes, and the machine was otherwise idle for the rest. The time of each line is from its first ngspice run to its last file. Commit 52a2b16 ran on 2026-12-24 under `taskset -c 4-7`. |
| `make mc`, not in CI | no line | It took 39.5 min (2367 s) on two cores for 500 snm runs, with the same statistics as the run on commit aad0caf (read SNM mean 373.87 mV, sigma 18.74 mV, least 306.37 mV at sample 403). On six cores commit aad0caf took 16.3 min (977 s). | 2026-12-25, a clean clone of commit c941884, `taskset -c 4,5 make mc`, while CI runs and `make characterise` used other cores |
| Views configuration | `liberty` about 2 s a corner, its bench a few minutes on 2 cores | `signoff run signoff/wiscell_views.toml` took 127 s on two cores. Its `liberty` check took 4 s for the three corners, the stand-in bench 65 s (three runs of 28 to 38 s, two at a time) and the fault `liberty_rise_fall_swapped` 62 s. | 2026-12-25, the files of commit 3af26eb, `taskset -c 0,1`, while pytest used four other cores for its first minute |
| `make timing`, `make liberty` | outside CI | `make timing` took 38.0 min (2277 s) with `JOBS=7`: the load sweep for max_capacitance (21 runs at one corner) about 150 s, then the 22 steps of its two sweeps 30 to 253 s each, 1187 s for the first sweep and 939 s for the second. The steps of the read and write widths and of PRE_B low, each 11 or 12 runs a case, took 165 to 253 s, EQ_B low (10 runs a case) 147 and 173 s, PRE_B to WL and the setups 41 to 67 s, and the checks that pass at the low end of their range 30 to 43 s. The first sweep shared the machine with up to five other ngspice runs at times, so its steps took longer than the second's. It was not run on two cores. By its rounds of corners (21 corners in three rounds on 7 jobs, eleven on 2) it would take about 130 minutes there, an estimate. `make liberty` took 35.0 min (2101 s) for its runs on six cores (`-j 3` corners, `LIBERTY_JOBS=2`), ten decks a corner of which each row's 61 transients at a 5 ps step took 8 to 10 minutes, and its gather and `make views` under a minute. At a 20 ps step the runs took 12.6 min. On two cores its 30 decks would take about 2.3 hours, an estimate by its rounds. | `make timing` ran on commit 08877b4 on 2026-12-26 in a clean clone, with the layouts of that commit built beforehand (`make -o all timing JOBS=7`, because the build of the models needs the table that the run writes), on eight cores. Each step's time is from the kept tables' times in `build/timing/`. `make liberty`'s runs ran on 2026-12-25 on commit afb56d9 (`taskset -c 0-5`) and at 20 ps on commit d18ef56, each from its command to its last corner's line. |
| Published-timing bench, not in the plan's list | no line | A run took 6 to 10 s at each of its five corners on the R+C extraction, and the five corners took 23 s on two cores. At the 21 corners on seven cores the bench took 31 s, and 36 s on the files that publish EQ_B low at 150 ps. Before two of its writes took the largest input transition and the published write width grew from 190 to 530 ps, a run took 4 to 5 s and the five corners 17 s (commit fa1f87e, 2026-12-25). | 2026-12-26, the files of the commit that publishes the 530 ps width, `taskset -c 2,3 signoff sim signoff/wiscell.toml published -j 2` at its five corners while pytest used one other core, and `-j 7` at the 21 corners on an otherwise idle machine; each run's time from its command file to its post script's log |

The snm bench is the largest part of the spec check (601 of 1654 core-seconds in the CI run of commit c941884) and, through pulldown_equals_access, of the faults check. Its second method bisects the noise voltage to 1 mV for each sign of the noise, read and hold, with one DC sweep of the loop at each step, and KLU slows its small sweeps (user guide, Sign-off time), so it stays as it is. The three CI runs of commits c941884, 5499725 and ff7e95a shared the machine, and an earlier CI run of commit 5499725 under heavier load took 38.7 minutes, so the 60 minutes need the margin that the plan's aim of 40 leaves.
