# wiscell

```
make          # build every layout, netlist and LEF view from source into build/
make check    # run the tests and the whole sign-off, then print signoff/pending
```

wiscell is a library of SRAM leaf cells for SKY130, written in Python 3.11. Each cell is a typed description from which the library writes its SPICE subcircuit, its GDS and its LEF. The cells are drawn under ordinary logic rules with `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` at 1.8 V.

## What you need

| Tool | Used for |
|---|---|
| Python 3.11 with `klayout` and `pytest` (`pip install -e ".[test]"`) | the library, its geometry and its tests |
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction, LEF and the specification |
| Magic, Netgen, KLayout and ngspice with the sky130A kit under `$PDK_ROOT` | called by `signoff` |
| OpenSTA (`sta`) and Yosys | called by `signoff` to read the array's Liberty files |
| Icarus Verilog (`iverilog`, `vvp`) and xschem | the tests of the behavioural models and of the xschem symbols; `.ci/run` installs them where they are missing |

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which `make check` prints after the run.

## Cells

| Cell | Size (um) | Holds |
|---|---|---|
| `wiscell_bitcell` | 2.66 x 3.925 | 6T cell with its own P+ and N+ taps |
| `wiscell_tap` | 2.66 x 1.395 | tap strip that abuts the bitcell's rails and wells |
| `wiscell_devtest` | 4.885 x 2.205 | a 3-finger nfet and a 2-finger pfet beside their taps, for LVS of the finger device generator |
| `wiscell_devtest_min` | 4.685 x 1.785 | a 1-finger nfet and a 4-finger pfet at the smallest size, 0.42/0.15 |
| `wiscell_pair` | 1.83 x 3.87 | the bitcell's cross-coupled inverter pair alone, between a P+ tap to VSS and an N+ tap to VDD |
| `wiscell_precharge` | 2.66 x 9.775 | precharge pair, and the pMOS and nMOS equaliser with its EQ_B inverter, one bitcell pitch wide |
| `wiscell_write_driver` | 2.66 x 14.725 | write driver on WE and DIN, one bitcell pitch wide |
| `wiscell_sense_inverter` | 2.66 x 6.235 | LO-skewed sense inverter on BLB driving DOUT, with its matching dummy load on BL, one bitcell pitch wide |
| `wiscell_bitline_pullup` | 2.66 x 3.62 | cross-coupled bit-line pull-up on DR_B, one bitcell pitch wide |
| `wiscell_column16` | 5.45 x 104.29 | 16 bitcells, three tap strips and the four periphery cells in one pair of guard rings |
| `wiscell_array8x8` | 24.07 x 71.495 | 8 x 8 bitcells, columns 2.66 um apart, two tap strips and eight columns of periphery cells in one pair of guard rings |

The sizes are those that `make` prints on commit 6766542, and the pair's on commit ecdb6bc.

The user guide (`doc/user_guide.rst`) describes the cells, their pins, how the bitcell meets the kit's tap rules, the column slice and the 8x8 array with their sizes, the slice's bit-line capacitance and the tap and guard-ring count, the bitcell and column benches and the array's pattern bench with their measured figures, and the hand-over views (DOUT's max_capacitance, the timing checks, the published-timing bench, the array's Liberty files with their stand-in bench, the behavioural Verilog models and the xschem symbols). The corner crossing study is in `doc/corner_crossings.rst`. The design review table is in `doc/design_review.rst`, and measured run times are in `doc/budget.md`.

## Make targets

| Target | Does |
|---|---|
| `make` | runs `python -m wiscell build`, which writes GDS to `build/gds/`, SPICE to `build/spice/` and LEF to `build/lef/` |
| `make views` | copies the built LEF views into `lef/`, the xschem symbols into `xschem/`, the behavioural Verilog models into `verilog/` and the array's Liberty files into `liberty/`, which are committed and compared with a fresh build in sign-off |
| `make decks` | rewrites the pattern bench's deck `benches/pattern.sp` and its meas copy `benches/review/pattern_meas.sp` from `benches/pattern_deck.py`, and the published-timing bench's deck `benches/published.sp` from `benches/published_deck.py` and the timing table, and the Liberty stand-in bench's deck `benches/liberty.sp` from `benches/liberty_deck.py`. A test compares the committed decks with their writers. |
| `make figures` | redraws the committed layout plots `doc/figures/wiscell_column16.svg` and `doc/figures/wiscell_array8x8.svg` from the built GDS, and prints the x of each BL pin |
| `make test` | pytest |
| `make signoff` | `signoff run -j 2 signoff/wiscell.toml` |
| `make check` | pytest, the tap and guard-ring count of the slice and the array, the whole sign-off of the cells (`signoff/wiscell.toml`) and of the array's views (`signoff/wiscell_views.toml`), then `signoff/pending`. It fails when either sign-off fails. |
| `make characterise` | runs every bitcell bench, the periphery bench and every column bench at every corner with fine steps, and the array's pattern bench at every corner, on the extracted netlists. CI does not run it. |
| `make crossings` | runs the corner crossing study, which runs the read and pull-up benches on the slice with its wiring scaled (`python -m wiscell.parasitics`) and the snm bench at the corners of `signoff/crossings.toml`. CI does not run it. |
| `make timing` | sweeps DOUT's load at ss, 1.62 V, 125 C for max_capacitance, then finds each timing check of the column in turn by bisection at the 21 corners on its R+C extraction, with the other checks held at their latest published values, twice over (`python -m wiscell timing sweep`, `signoff/timing.toml`, `benches/timing.py`), and writes `doc/timing/max_capacitance.csv`, `doc/timing/checks.csv` and the page `doc/timing/timing.rst`. It runs in parallel over corners (`JOBS`, default 2) and prints a line per corner. After it, run `make decks` and `make views`. CI does not run it. |
| `make liberty` | characterises the 8x8 array's Liberty at tt, ss, 1.62 V, 125 C and ff, 1.98 V, -40 C on its C extraction (`signoff/timing.toml` bench `liberty`, `benches/liberty_tables.py`): every WL and PRE_B arc to every DOUT over the input transition and load grid, with runs between grid points that check it, the pin capacitances and the standby leakage. It runs the three corners at once, each with `LIBERTY_JOBS` ngspice runs (default 2), prints a line a run, writes the data under `liberty/data/` (`python -m wiscell liberty`) and then runs `make views`. CI does not run it. |
| `make mc` | runs the snm bench on 500 mismatch samples at tt, then prints their count, mean, standard deviation, least and greatest. CI does not run it. |

The library's own commands:

| Command | Does |
|---|---|
| `python -m wiscell build [CELL ...]` | writes GDS, SPICE and LEF of the named cells, or of every cell |
| `python -m wiscell check GDS` | counts the taps and guard rings of a slice's or an array's GDS. The last line is `taps: PASS` or `taps: FAIL`. |
| `python -m wiscell wiring NETLIST CELL NET ...` | wiring capacitance of port nets in an extracted netlist, and between the nets named, such as BL and BLB of `build/extracted/wiscell_column16.spice` |
| `python -m wiscell samples VALUES` | mismatch statistics of a sign-off `values.csv` |
| `python -m wiscell steps BENCH FINE TRIAL` | compares what `signoff sim` printed for a bench in two runs, such as 2 ps and 20 ps maximum steps at the 21 corners. For each figure it prints the largest difference with its corner, and the difference nearest its allowance of 1 % (or 1 ps, 1 mV) with its corner and whether it stays within. The last line is `steps: PASS` or `steps: FAIL` with the number of corners compared, so that a corner missing from both runs shows. |
| `python -m wiscell timing loads RUN`, `sweep RUN` and `checks RUN` | write the max_capacitance table from the load sweep's run folder, find every timing check at the 21 corners keeping the tables in RUN (`build/timing`), or write the timing table and its page again from them |
| `python -m wiscell liberty RUN` | copies a `make liberty` run folder (`build/signoff/timing.sim.liberty`) into `liberty/data/`, the PRE_B arcs reduced to their slowest row, after checking every run between grid points against the grid's interpolation (within 5 % or 2 ps), and prints the worst point of each corner |
| `python -m wiscell cells` | lists the cells |

After a change that moves a LEF view, a symbol, a model or the Liberty, run `make views` and commit `lef/`, `xschem/`, `verilog/` and `liberty/`, or the sign-off's `rebuilt` check fails.

## Layout of the repository

| Folder | Holds |
|---|---|
| `wiscell/` | the library: units, rules and layers, geometry, the via stack and routing, primitives, view writers, checks, and in `wiscell/measure/` the measures that the benches' post scripts use |
| `signoff/` | `wiscell.toml`, the locked `wiscell.limits.toml`, `pending`, `wiscell_views.toml` for the array's Liberty, `timing.toml` for `make timing` and `make liberty`, and `crossings.toml` for the corner crossing study |
| `lef/` | committed LEF views |
| `xschem/` | committed xschem symbols of the listed cells, and the column's testbench schematic `wiscell_column16_tb.sch` |
| `verilog/` | committed behavioural Verilog models of the column and the array |
| `liberty/` | committed Liberty files of the array at three corners, and in `liberty/data/` the characterisation data that `python -m wiscell build` writes them from |
| `benches/` | ngspice decks of the bitcell benches (snm, ncurve, write, retention), the periphery bench, the column benches (read, pullup, energy, leakage) and the array's pattern bench with their Python post scripts, the pattern deck's writer, the published-timing bench with its deck writer, the timing checks' per-corner script `benches/timing.py` with its cycle builder `benches/timing_deck.py`, the Liberty characterisation script `benches/liberty_tables.py` and stand-in bench `benches/liberty.sp` with their deck writer `benches/liberty_deck.py` and post script `benches/liberty.py`, and probe decks in `benches/review/` |
| `tests/` | pytest, with own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` and fault patches in `tests/faults/` |
| `doc/` | user guide, design review table, budget, in `doc/figures/` the layout plots with their script, and in `doc/timing/` the generated timing table and max_capacitance sweep with their page |
