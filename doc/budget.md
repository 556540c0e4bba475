# Run-time budget

Each line of the plan's budget gets a measured figure once its part exists. Times are wall-clock on two cores (`taskset -c 0,1`), with the run's date and commit.

| Budget | Plan | Measured | Run |
|---|---|---|---|
| CI, whole `.ci/run` from a clean clone with an empty HOME | 60 min on 2 cores, aim for 40 | 0.25 min (15.0 s) | 2026-12-24, commit fd56ed7, `taskset -c 0,1`, with pytest and klayout already installed |
| One whole `signoff run -j 2` | no line yet | 0.17 min (9.9 s): drc, lvs, pex and lef of four cells, the fault poly_diff_spacing, no bench | 2026-12-24, commit fd56ed7, `taskset -c 0,1` |
| One signoff bench run | about 1 s for a DC bench on a bitcell | not measured yet, because no bench exists | |
| Bench runs per sign-off | about 7 benches x 21 corners, 40 mismatch samples, 5 pattern runs | not measured yet | |
| Pattern run | 4 to 12 min for 48 cycles | not measured yet, because the array is not built | |
