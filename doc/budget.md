# Run-time budget

Each line of the plan's budget gets a measured figure once its part exists. Times are wall-clock minutes on two cores (`taskset -c 0,1`), with the run's date and commit.

| Budget | Plan | Measured | Run |
|---|---|---|---|
| CI, whole `.ci/run` from a clean clone | 60 min on 2 cores, aim for 40 | 0.23 min (14 s), of which the sign-off is 11 s | 2026-12-24, commit PENDING_COMMIT, 8-core machine, not pinned |
| One whole `signoff run -j 2` | no line yet | 0.18 min (11 s): drc, lvs, pex and lef of three cells, the fault poly_diff_spacing, no bench | 2026-12-24, commit 83878a6, `taskset -c 0,1` |
| One signoff bench run | about 1 s for a DC bench on a bitcell | not measured yet: no bench exists | |
| Bench runs per sign-off | about 7 benches x 21 corners, 40 mismatch samples, 5 pattern runs | not measured yet | |
| Pattern run | 4 to 12 min for 48 cycles | not measured yet: the array is not built | |
