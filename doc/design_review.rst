Design review table
===================

The project's record of the findings of the plan's design review (rows 1 to 16), of the cases of a second review of the plan (rows 17 to 20), of the review of the column slice plan (rows 21 to 25), of the review of the pitch-matched periphery and array plan (rows 26 to 28) of the review of the hand-over views plan (rows 29 to 33, its findings 24, 25, 26, 22 and 23) of faults found in the published timing checks (rows 34 and 35) and of a fault found in the cross-coupled pair's own layout (row 36), one row each, with the test or run that covers it. A part that does not exist yet is named, and its row says "not covered yet". No limit was eased for any finding.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Read access misses 1.5 ns at ss, 1.62 V, 125 C with a sense threshold near 0.55 V, because DOUT rising is the inverter's weak edge.
     - serious
     - Access is budgeted as bit-line fall plus inverter delay into 5 fF, with a mildly LO-skewed sense inverter (pMOS 0.42/0.15, nMOS about 2/0.15) with its threshold set from the extracted BLB capacitance.
     - The sense inverter ``wiscell_sense_inverter`` (pMOS 0.42/0.15, nMOS 2 x 1.0/0.15) has a threshold of 698.60 mV and a rising delay of 284.30 ps into 5 fF at ss, 1.62 V, 125 C (periphery bench, schematic, commit 3c83d31, 2026-12-24; user guide, Schematic check). The read bench on the R+C extraction of ``wiscell_column16`` (user guide, Column benches) met read_access at all 21 corners in the ``signoff run -j 2`` of 2026-12-24 on commit ebf1534: 0.8816 ns at worst (ss, 1.62 V, 125 C) against 1.5 ns, with the threshold at 698.60 mV there. At tt on that commit a hand calculation from the extracted BLB capacitance (30.46 fF), the cell current and the inverter's rising edge gives 0.5168 ns against the bench's 0.5525 ns (user guide, Hand calculations).
   * - 2
     - A cell that no bench sets solves to Q = QB near 0.8 V and draws 15 uA, which falsifies leakage, energy and the write trip.
     - serious
     - Every bench sets every cell and fails unless each starts with \|Q - QB\| of at least 0.9 VDD. The write bench also fails unless Q and QB cross exactly once.
     - The bitcell benches (snm, ncurve, write, retention): each sets every cell with ``.nodeset`` through the ``q`` and ``qb`` labels that Magic's extraction keeps, and its post script fails the run unless the operating point with WL low has \|Q - QB\| of at least 0.9 VDD (``start_check`` in ``wiscell/measure/curves.py``, tested just past the limit in ``tests/test_curves.py``). The write bench fails unless Q and QB cross exactly once (tested with a curve that crosses twice and one that never flips). Every bench ran at all 21 corners under ``signoff run`` on 2026-12-24, commit aad0caf, with no failed start. The column's read, pull-up, energy and leakage benches set every cell through the top cell's Q and QB labels and fail unless each starts with \|Q - QB\| of at least 0.9 VDD and ends holding its value (``cell_states`` in ``wiscell/measure/column.py``, tested in ``tests/test_waves.py`` and ``tests/test_column_benches.py``); they ran with no failed start in the ``signoff run -j 2`` of 2026-12-24 on commit ebf1534, where standby_leakage read 0.9803 nA at tt. The pattern bench sets all 64 cells of the array by ``.ic`` on their labels and fails unless each starts with \|Q - QB\| of at least 0.9 VDD at the complement of the checkerboard (``check_start`` in ``wiscell/measure/pattern.py``, tested in ``tests/test_pattern_bench.py``); it ran with no failed start at its five corners in the CI run on a clean clone of commit 2a321c5 (2026-12-25) and at all 21 corners on the same commit (user guide, Pattern bench).
   * - 3
     - The pattern bench alone can exceed CI's 60 minutes.
     - serious
     - Fixed 5 to 6 ns cycle, 50 ps maximum step, C-only extraction for the array, stop at the first wrong bit, every budget line measured.
     - The pattern bench runs 48 cycles of 5 ns on the array's C extraction with a 50 ps maximum step, and its deck stops at the first wrong bit. Each run took 71 to 97 s at the five corners of its rows in the CI run on a clean clone of commit c941884 (2026-12-25), the fault's runs stopped after 9 cycles in 16 to 42 s, and the whole CI took 18.6 minutes (1115 s) on two cores with it while other runs shared the machine. On commit aaea089, with the pattern bench's stricter DOUT bounds and the machine otherwise idle, the runs took 57 to 70 s, the fault's runs 11 to 45 s, and the whole CI 13.8 minutes (825 s) (Run-time budget).
   * - 4
     - A write with the precharge still on fails at fs and ss, 1.62 V, 125 C.
     - serious
     - A write begins with PRE_B rising, and the driver takes the low bit-line below 0.1 V at fs, 1.62 V, 125 C.
     - The write driver ``wiscell_write_driver`` takes the low line of a column to 0.923 mV within 0.5 ns of WE at fs, 1.62 V, 125 C with the precharge off (periphery bench, schematic, commit 3c83d31, 2026-12-24), and the project row ``write_driver_low`` holds it below 100 mV on the extracted netlists at tt, the two slow extremes and fs, 1.62 V, 125 C in every ``signoff run``. The read bench's writes raise PRE_B first, then WE and DIN, then WL, and its post script fails the run unless the line that the write takes low is below 0.1 VDD when WL falls; they ran at all 21 corners on the column's R+C extraction in the ``signoff run -j 2`` of 2026-12-24 on commit ebf1534. The pattern bench's 24 writes on the array raise PRE_B, then WE and DIN, then WL, and every cell must hold its bit after each pattern's writes; no bit was wrong at fs, 1.62 V, 125 C and the other corners of its rows in the CI run on a clean clone of commit 2a321c5 (2026-12-25), nor at any of the 21 corners on that commit.
   * - 5
     - A tap count that compares the GDS with its own description can't catch a strip left out of the generator.
     - serious
     - The check reads the GDS alone and derives its requirement from the rules and the row count.
     - ``python -m wiscell check`` (``wiscell/measure/taps.py``) reads the column's GDS alone and takes the row count from the word-line pins that it finds. ``make check`` runs it on ``wiscell_column16`` and ``wiscell_array8x8``. On commit 6766542 it counts three strips on the slice and two on the array, with 8 rows between strips and one ring of each kind on both (user guide, Tap and guard-ring count). The faults ``tap_strip_removed`` and ``guard_ring_removed`` plant their bug in the generator, so the GDS and the description both lose the strip or the ring, and sign-off's faults check requires the count to fail on each; it did in the ``signoff run -j 2`` of 2026-12-24 on commit 21bed2d. ``tests/test_taps.py`` runs it on columns built from the real cells: a 9-row gap fails in both orders, 8-row gaps pass, and missing end strips, a ring with a one-grid gap, a ring drawn twice, no word-line pin and a missing or garbled GDS fail.
   * - 6
     - With PD sized as AX the read SNM stays above 120 mV, so the fault can't fail read_snm.
     - serious
     - The fault is aimed at the 240 mV design-margin row read_snm_margin, and the design is not weakened.
     - The fault ``pulldown_equals_access`` (``tests/faults/pulldown_equals_access.patch``) is a ``[[fault]]`` that must fail spec:read_snm_margin, and it does: in the ``signoff run`` of 2026-12-24 on commit aad0caf its read SNM fell below 240 mV at three corners, so the fault was caught. Its read SNM on the extracted netlist, in mV: tt 317.97; tt 1.62 V -40 C 321.35, 125 C 297.79; tt 1.98 V -40 C 336.23, 125 C 295.73; ss 1.62 V -40 C 332.92, 125 C 318.54; ss 1.98 V -40 C 360.25, 125 C 319.99; ff 1.62 V -40 C 304.13, 125 C 272.16; ff 1.98 V -40 C 307.33, 125 C 265.06; sf 1.62 V -40 C **234.52**, 125 C **215.95**; sf 1.98 V -40 C 254.53, 125 C **212.40**; fs 1.62 V -40 C 395.24, 125 C 361.99; fs 1.98 V -40 C 407.81, 125 C 362.55 (bold: below 240 mV). The drawn design's worst read SNM in the same run was 295.87 mV (sf, 1.62 V, 125 C).
   * - 7
     - Deleting an ``unbuilt:`` row with no item built passes the lock, CI and a release.
     - serious
     - A project test maps every locked ``unbuilt:`` row to the evidence that its item exists.
     - ``tests/test_pending.py``: a dropped row with no evidence fails, a row of a built item fails, a garbled or missing pending list fails. It runs in CI.
   * - 8
     - DOUT returns to zero when PRE_B falls, so a view that holds the value would disagree with the transistors.
     - serious
     - DOUT is valid from the sense edge until PRE_B falls. The arcs are WL to DOUT rising and PRE_B to DOUT falling, and a test replays the pattern vectors through the Verilog.
     - The behavioural models ``verilog/wiscell_column16.v`` and ``verilog/wiscell_array8x8.v`` drive DOUT with the stored bit from the access delay after WL rises until WL falls, 0 from the PRE_B-to-DOUT delay after PRE_B falls, and X otherwise (user guide, Behavioural model). ``tests/test_verilog.py`` replays the pattern bench's 48 cycles through the committed array model at the bench's edges with Icarus Verilog and reads all 192 bits right at the bench's sample times. The Liberty files of the array carry WLr to DOUTc as ``rising_edge`` arcs with ``cell_rise`` and ``rise_transition`` and PRE_B to DOUTc as ``falling_edge`` arcs with ``cell_fall`` and ``fall_transition`` (user guide, Liberty of the array), and the stand-in bench found every sense right and all 72 arcs at its three corners in ``signoff run signoff/wiscell_views.toml`` on the files of commit 3af26eb (2026-12-25).
   * - 9
     - A lone bitcell without taps fails Magic's nwell.4 and latch-up rules.
     - serious
     - The bitcell carries its own P+ and N+ taps, because its n-well runs east to west and a tap cell above or below can't share it (user guide, Taps of the bitcell).
     - ``signoff run``: drc of ``wiscell_bitcell`` alone passes the kit's KLayout deck and Magic's full rules.
   * - 10
     - An ideal control source takes its charge back on the falling edge, so v times i counts it as nearly zero.
     - minor
     - Each control line is counted as its rising charge times VDD.
     - The energy bench counts each control source's charge only while its voltage rises (``rising_charge`` in ``wiscell/measure/waves.py``; ``tests/test_waves.py`` gives a 10 fF load 18 fC on its rising edge and none on its falling edge). read_energy read 175.44 fJ at tt, 46.43 fJ of it control lines, in the ``signoff run -j 2`` of 2026-12-24 on commit ebf1534, and a hand calculation on that commit gives 170.81 fJ (user guide, Hand calculations).
   * - 11
     - An unsigned swing margin passes a bit-line on the wrong side of the threshold.
     - minor
     - The swing margin is signed.
     - The read bench prints a signed swing margin (``Swing`` in ``wiscell/measure/column.py``); ``tests/test_column_benches.py`` gives -50 mV for a falling line left 50 mV above the threshold.
   * - 12
     - Two SNM methods that agree at mismatch-free corners can't tell one lobe from the other.
     - minor
     - Both methods take the smaller lobe, their tests use unequal lobes in both orders, and snm_agreement_mc holds them on 40 mismatch samples.
     - ``tests/test_curves.py``: both methods take the smaller lobe of a butterfly whose lobes differ (316.7 mV and 416.7 mV, from the hand calculation in the test's comments), with the curves given in both orders, and five crossings take the outer lobes. In the ``signoff run`` of 2026-12-24 on commit aad0caf, snm_agreement_mc held the methods within 0.93 mV (tt, sample 23) on 40 mismatch samples whose read SNM ranged from 344.21 to 408.13 mV.
   * - 13
     - The pattern row's corners missed the worst write trip and read SNM.
     - minor
     - The locked corners include fs and sf at 1.62 V and 125 C.
     - The locked specification. The pattern bench runs at these corners, and it read every bit right at fs, 1.62 V, 125 C and sf, 1.62 V, 125 C in the CI run on a clean clone of commit 2a321c5 (2026-12-25, user guide, Pattern bench).
   * - 14
     - The retention voltage without mismatch is that of a symmetric cell.
     - minor
     - A stretch row adds 40 mismatch samples.
     - The retention bench runs on the 40 mismatch samples under retention_voltage_mc. In the ``signoff run`` of 2026-12-24 on commit aad0caf the worst sample needed 275.1 mV (tt, sample 5) against 183.7 mV for the symmetric cell at tt, and the samples ranged from 144.1 to 275.1 mV.
   * - 15
     - Equalising after a precharge gives VDD, not VDD/2.
     - minor
     - The pull-up study runs back-to-back pull-up reads with the precharge off and counts the sense inverter's current.
     - The energy bench and the pull-up bench run back-to-back pull-up reads with PRE_B high throughout, and the energy bench counts all the supply current over each read's cycle, the sense inverter's included, while the lines sit near 0.96 V (user guide, Column benches). Not covered yet: the pull-up read study.
   * - 16
     - In the kit's combined library sf is fast nMOS and slow pMOS, and fs the reverse, which a reader may take the other way.
     - minor
     - The datasheet says so.
     - Not covered yet: the datasheet.
   * - 17
     - The views set no pulse-width, setup or order limits. A PRE_B pulse too short after a write of 0 leaves BL low, and the next read overwrites a cell that holds 1, while timing analysis and the Verilog pass.
     - serious
     - The Liberty view will carry minimum WL-high and PRE_B-low widths, DIN and WE setup and hold to WL, and a PRE_B-to-WL separation, each characterised. The Verilog model will corrupt the row's data when one is broken.
     - Held in a probe (``benches/review/short_precharge.sp``, tt, 1.8 V, 27 C, schematic bitcell, 25 fF bit-lines, run 2026-12-24, commit a04c60e): after a PRE_B pulse of 0.05 ns BL was 0.44 V when WL crossed 50 % and the cell's Q fell from 1.8 V to 0 V. After 1 ns the cell kept its 1. ``make timing`` on commit c5a8b5b found every check of the plan's table at the 21 corners on the column's R+C extraction (user guide, Timing checks of the column), and a PRE_B pulse after a write of 0 needed at least 255 ps, at sf, 1.62 V, -40 C. The behavioural models carry every published check, and ``tests/test_verilog.py`` shows for each that a value 2 ps past its limit loses the row and 2 ps inside keeps it. The array's Liberty files carry the same values as ``min_pulse_width``, ``setup_rising``, ``hold_falling`` and ``hold_rising`` groups to every word-line (user guide, Liberty of the array), and signoff's ``liberty`` check found each ``specify`` check of the model equal to its Liberty constraint in ``signoff run signoff/wiscell_views.toml`` on the files of commit 3af26eb (2026-12-25).
   * - 18
     - DOUT is promised until PRE_B falls, but after WL falls and DR_B rises it rests on a bit-line that nothing drives, and leakage moves that bit-line across the threshold.
     - serious
     - DOUT is valid only until WL falls, and DR_B stays low until then. The views and the benches' sample times will use this window.
     - Held in a probe (``benches/review/floating_blb.sp``, ff, 1.98 V, 125 C, run 2026-12-24, commit a04c60e): a floating 25 fF BLB at 0.55 V rose 100 mV in 29 ns through an off 1 um precharge pMOS and 15 off access devices, which is about 87 nA (25 fF x 0.1 V / 29 ns), and a BLB at VDD fell 100 mV in 5.4 us. The column slice ``wiscell_column16`` is built. The read, pull-up and energy benches sample DOUT 50 ps before WL falls, and DR_B rises only after WL falls (user guide, Timing of the column). The behavioural models drive X on DOUT from the moment WL falls until PRE_B has been low for the PRE_B-to-DOUT delay (user guide, Behavioural model), and ``tests/test_verilog.py`` checks that window. The Liberty's PRE_B arcs give DOUT's fall to 0 after PRE_B falls, and its arcs from WL give DOUT's rise. The Liberty cannot state that DOUT is valid only until WL falls, so the user guide says so.
   * - 19
     - A lone pMOS equaliser can't bring one line at 0 V and the other at VDD together near VDD/2 at a slow, cold corner, so the next pull-up read starts from the old value.
     - serious
     - An nMOS beside the equaliser, driven by EQ_B inverted in the periphery, and sized so that the lines meet in the EQ_B window at ss, 1.62 V, -40 C. The energy bench will fail unless alternating pull-up reads return and keep the stored values.
     - Held in a probe (``benches/review/equaliser.sp``, ss, 1.62 V, -40 C, 25 fF lines, run 2026-12-24, commit a04c60e): a 1 um pMOS left BL at 0.64 V and BLB at 1.02 V after 2 ns and 0.75 V and 0.92 V after 20 ns. A 1 um nMOS beside it left 0.76 V and 0.94 V after 2 ns, so the pair still needs sizing. At 125 C the lone pMOS met within 8 mV. The precharge cell ``wiscell_precharge`` now has a 4 x 1.0/0.15 pMOS beside a 4 x 0.5/0.25 nMOS on EQ, made by an inverter in the cell. In a column with 20 fF of wire per line it left a gap of 143.05 mV after a 1 ns window at ss, 1.62 V, -40 C and at most 76.69 mV at the other corners (periphery bench, schematic, commit 3c83d31, 2026-12-24). The schematic probes from which commit 3c83d31 took the periphery sizes (not kept in the repository) narrowed that gap only a little with up to 12 um of pMOS, so the lines do not meet within 1 ns at that corner. In the column slice BL carries a dummy load that matches the sense inverter's input on BLB, and on the R+C extraction the two lines carry 30.95 and 30.44 fF at 0.9 V (commit 21bed2d, 2026-12-24; user guide, Bit-line capacitance). The pull-up bench runs back-to-back pull-up reads that alternate a 1 and a 0 at all 21 corners on the R+C extraction, with the project rows pullup_read_errors and pullup_read_gap; in the ``signoff run -j 2`` of 2026-12-24 on commit ebf1534 it read no error and left a gap of at most 109.44 mV (ss, 1.62 V, -40 C) after the 1 ns window, against the 150 mV limit. The energy bench fails unless its pull-up reads return and keep their values, and it ran at tt in the same run.
   * - 20
     - The Liberty view is characterised at one 5 fF DOUT load, so a heavier load is timed too fast.
     - serious
     - Delay and transition over a grid of DOUT loads and input slews, max_capacitance on DOUT set to the largest load, and the ngspice comparison made at a load other than 5 fF.
     - Held in a probe (``benches/review/sense_load.sp``, ss, 1.62 V, 125 C, schematic inverter, run 2026-12-24, commit a04c60e): the rising delay was 0.25 ns into 5 fF and 0.51 ns into 20 fF, and the 20 to 80 % slew 0.17 ns and 0.53 ns. The extra 15 fF took 0.26 ns, which is a mean pMOS current of 47 uA (15 fF x 0.81 V / 0.26 ns). DOUT's max_capacitance is 32 fF, the largest load at which the read's access at ss, 1.62 V, 125 C on the column's R+C extraction is at most 1.5 ns (1484.9 ps, against 1504.2 ps at 33 fF), from the load sweep of ``make timing`` on commit c5a8b5b (user guide, DOUT's max_capacitance). The read bench itself gave 1.2473 ns at 20 fF against the sweep's 1247.5 ps. The array's Liberty files tabulate the delay and transition over DOUT loads of 1 to 32 fF and input transitions of 20 to 500 ps, with max_capacitance on DOUT, every point between grid points within 0.63 % (delay) and 2.0 % (transition) of ngspice in ``make liberty`` on commit afb56d9. The stand-in bench compares them with ngspice at 5 fF, at 32 fF and at 27 fF with 300 ps, and found them within 0.52 % and 2.1 ps at tt, ss, 1.62 V, 125 C and ff, 1.98 V, -40 C in ``signoff run signoff/wiscell_views.toml`` on the files of commit 3af26eb (2026-12-25) (user guide, Liberty stand-in bench).
   * - 21
     - Timing checks taken from three corners miss sf and fs, where a read after a write of 0 and the slowest write need the longest widths.
     - serious
     - Every timing check is characterised at all 21 corners and each Liberty file carries the most demanding value. The read bench writes the opposite value into another row before each read, at its stated cycle.
     - The read bench writes the opposite value into another row before each read, at its stated 5 ns cycle (user guide, Timing of the column), and met read_access and swing_margin at all 21 corners, sf and fs included, in the ``signoff run -j 2`` of 2026-12-24 on commit ebf1534. ``make timing`` on commit 113ed62 found every timing check at all 21 corners (user guide, Timing checks of the column). A PRE_B pulse after a write of 0 is most demanding at sf, 1.62 V, -40 C (250 ps), and the write at fs, 1.62 V, 125 C, where it needs a 530 ps word-line at the largest input transition, with 197 ps of DIN setup and 191 ps of WE setup. The views carry the most demanding values, the array's Liberty files at all three of their corners among them (user guide, Liberty of the array).
   * - 22
     - A swing margin measured on BLB alone reads about 1 V in a read of 0, whatever BL does.
     - serious
     - The swing margin is the smallest of four signed distances at WL fall, the falling and the held line of each read.
     - The read bench takes the least of eight signed distances, the falling and the held line of each of four reads; ``tests/test_column_benches.py`` takes the least in both orders. swing_margin read 601.06 mV at worst (sf, 1.62 V, -40 C) in the ``signoff run -j 2`` of 2026-12-24 on commit ebf1534.
   * - 23
     - The equaliser was checked only at tt, while it is weakest at ss, 1.62 V, -40 C.
     - serious
     - A pull-up bench at every corner, with project rows for no error and for the gap left when the EQ_B window closes.
     - The periphery bench ran at all 21 corners on the schematics (commit 3c83d31, 2026-12-24) and left a gap of 143.05 mV after a 1 ns window at ss, 1.62 V, -40 C (user guide, Schematic check). The pull-up bench on the R+C extraction of the slice runs at all 21 corners with the project rows pullup_read_errors (no error) and pullup_read_gap (at most 150 mV, with its reason in the user guide, The pull-up gap limit); in the ``signoff run -j 2`` of 2026-12-24 on commit ebf1534 both were met, with a widest gap of 109.44 mV at ss, 1.62 V, -40 C.
   * - 24
     - A tap count keyed to tap content takes a bitcell's own N+ tap next to the next cell's P+ tap for a strip, and "exactly one ring" rejects the correct P+ and N+ ring pair.
     - serious
     - A strip is a band with taps across the column's width and no poly or transistor diffusion. The ring rule counts one closed ring of each kind.
     - ``wiscell/measure/taps.py`` takes as a strip only a band that holds no poly and no diffusion and in which both the contacted P+ and the contacted N+ taps, outside the closed rings, cover the whole x extent of the cell's diffusion (row 26). In ``tests/test_taps.py`` bitcells tiled with no strip count no strip and fail, a strip that stops 5 nm short of the diffusion counts as none, the guard rings' bars are no strip (an array whose strip under row 0 is cut out fails), and a column with one P+ and one N+ ring passes while a second P+ ring fails.
   * - 25
     - Under a layout fault sign-off lets a bench reach only nets labelled in the top cell, so a bench can't set the bitcells' Q and QB.
     - serious
     - The column generator and the array tiler label every Q and QB in the top cell by row (and column, in the array), and the benches use those names.
     - Since commit 2a321c5 the generator labels each Q and QB on li in the top cell by the node's flattened schematic name, XR15_Q in the slice and XR3_5_Q in the array, each once and each standing on a li shape (``tests/test_column.py``). A deck writes the node ``xdut.xr15.q``, and sign-off resolves that name both on a clean layout, where it names the net after the schematic, and under a layout fault, where it names the net after its label. Until that commit the labels were named by row alone (Q15 in the slice, Q0_0 to Q7_7 in the array). They served the column's benches on the clean slice, but under the fault ``bl_blb_short_pattern`` sign-off named the nets after those labels (``q0_0``) and read the deck's ``xdut.xr0_0.q`` as ``xr0_0_q``, so the ``.ic`` failed and the run was void. No fault of the slice runs a bench. In the CI run on a clean clone of commit 2a321c5 (2026-12-25) the pattern bench set and probed every cell on the clean array and under the fault, which it caught at all five corners (user guide, Pattern bench).
   * - 26
     - The tap count check would fail a correct one-pitch slice: a strip must cover 90 % of the cell's width, and a 2.66 um strip in a slice about 5.45 um wide with its rings covers about 49 %, so both tap faults would fail sign-off without their patch. Word-line straps would also stop short of the outline.
     - serious
     - The bitcell rows' frames, word-line straps, wells and tap strips reach the ringed outline east and west, and a test runs the check on both unpatched outputs.
     - ``Array`` ends every row of bitcells or strip pieces in a frame as wide as the guard ring that carries its wells, implants, tap rows and word-line strap to the outline (user guide, Column slice and array), and the tiler checks the frame's edge like every other east-west edge. The check measures a strip's cover against the diffusion's x extent, not the cell's width. ``tests/test_taps.py`` runs it on the generator's slice and array (both pass, each with one closed P+ and one closed N+ ring), and ``make check`` runs it on both built GDS files. In the ``signoff run -j 4`` on commit 561992a (2026-12-24) the faults check caught tap_strip_removed and guard_ring_removed, each of which passes the check without its patch, and bl_blb_short_lvs and poly_diff_spacing were caught too.
   * - 27
     - An N+ ring that closes only at the row's ends neither ties the n-wells nor counts as a tap, and the count check counted any tap box, contacted or not.
     - serious
     - Every core ties its own wells with contacted tap rows; the rings are a contacted N+ ring in a ring of n-well that the cores' bands join, and an outer contacted P+ ring; the count check counts only taps that carry a contact.
     - Each of the four periphery cells holds a contacted N+ row in its n-well band and, where it holds nMOS, a contacted P+ row in its p band (``tests/test_periphery.py``), and each passes the kit's KLayout deck and Magic's full rules alone in the ``signoff run -j 4`` on commit 561992a. The guard ring is contacted along all four sides, its n-well ring joins the cores' bands (``tests/test_guard_ring.py``). The count check counts a merged tap piece only where a licon lands on it, and requires every n-well region to hold a contacted N+ tap. ``tests/test_taps.py``: a strip without licons counts as no strip, rings without licons fail (on a synthetic slice and on the generator's slice), and an n-well with no contacted tap fails.
   * - 28
     - The array's R+C extraction would undo the pattern bench's budget: about 680 devices with resistance at five corners and a fault run.
     - serious
     - The array is listed with C only, the column keeps R+C, and the pattern run's cycle and step are fixed from one measured run on the array's C extraction.
     - ``signoff/wiscell.toml`` lists ``wiscell_array8x8`` with ``parasitics = "c"`` (728 devices) and ``wiscell_column16`` with ``"rc"``. ``benches/review/array_cycles.sp`` ran four 5 ns cycles (two row writes and two row reads of a checkerboard) on the array's C extraction at tt with a 50 ps maximum step in 16.3 s on one core (commit 561992a), and read every bit right (Run-time budget). The pattern bench keeps that 5 ns cycle and 50 ps step: at tt and ss, 1.62 V, 125 C a 10 ps step gave the same 192 bits and DOUT samples within 0.004 mV, in about three times the run time (user guide, Pattern bench). A whole pattern run took 70 to 87 s a corner in the CI run on a clean clone of commit 2a321c5 (2026-12-25).
   * - 29
     - The read's WL-high width was too short for the loads that the Liberty allows: at ss, 1.62 V, 125 C the access grows about 17 ps a fF, so at max_capacitance DOUT passes 50 % about 0.6 ns later than with the 5 fF the width was found with, and a team within max_capacitance samples an invalid DOUT while the Verilog returns data (hand-over views review, finding 24).
     - serious
     - The read width is bisected with DOUT at max_capacitance and the largest input transition, and the published-timing bench runs at that load.
     - ``make timing`` on commit c5a8b5b found the read width with DOUT at max_capacitance (32 fF) and WL at 500 ps from 10 to 90 %, for a precharge read and for a pull-up read. It needs 2836.25 ps at sf, 1.62 V, -40 C, and 2840 ps is published, against the read bench's 2 ns at 5 fF (user guide, Timing checks of the column). At 22 fF and above the read bench's own 2 ns word-line no longer leaves DOUT at 0.9 VDD at its sample at ss, 1.62 V, 125 C. The sign-off bench ``published`` runs the column at exactly the published values with DOUT at 32 fF, and read every bit right with no cell lost at tt, ss, 1.62 V, -40 C, ss, 1.62 V, 125 C, sf, 1.62 V, -40 C and fs, 1.62 V, 125 C (``signoff sim signoff/wiscell.toml published`` on commit fa1f87e, 2026-12-25), and at all 21 corners in a second run of the same commit. The pattern bench holds WL high for the published width, and the behavioural model, which loses the row of a shorter read, keeps every cell in the replay of its cycles (``tests/test_verilog.py``).
   * - 30
     - PRE_B low was bisected only after a write of 0, while after a write of 1 BLB needs about twice the restore before DOUT returns to 0, so the next read of 0 can see DOUT still high (hand-over views review, finding 25).
     - serious
     - PRE_B low is bisected after writes of both values, and a run fails on a flipped cell, a wrong DOUT, or DOUT above 0.1 VDD as PRE_B rises; the larger width is published.
     - ``make timing`` bisects PRE_B low after a write of 0 and after a write of 1, each with a 2 ns word-line so that the lines and DOUT settle at their rails, and fails a run on either criterion (``judge`` in ``wiscell/measure/timing.py``, tested just past 0.1 and 0.9 VDD in ``tests/test_timing.py``). On commit 113ed62, after a write of 1 it needs 630 ps at ss, 1.62 V, -40 C, against 250 ps after a write of 0 at sf, 1.62 V, -40 C, and 630 ps is published. An earlier run that followed a 190 ps write found 500 ps, because DOUT had not reached VDD in so short a write, and the published-timing bench then failed at ss, 1.62 V, -40 C, ss, 1.62 V, 125 C and sf, 1.62 V, -40 C with DOUT at up to 1.01 V as PRE_B rose before a read of 0 that followed a read of 1 (user guide, Running make timing). At 630 ps the bench met its row at its five corners.
   * - 31
     - Cells that the views' runs do not write start metastable, about 15 uA each, so leakage and energy read crowbar current and the side state is not the one characterised (hand-over views review, finding 26).
     - serious
     - Every characterisation run and the stand-in bench set every cell by ``.ic`` on its Q and QB labels, with the other rows holding the opposite of the bit read.
     - Every run of ``make timing`` and of the published-timing bench sets all 16 cells and BL and BLB by ``.ic`` (``benches/timing_deck.py``), and ``judge`` refuses a run whose cells do not start as planned with \|Q - QB\| of at least 0.9 VDD as an error, never a fail (``tests/test_timing.py``). In the read-width and PRE_B-low runs every other row holds the opposite of the bit read. The load sweep for max_capacitance runs the read bench's rows and side state. Every run of ``make liberty`` and of the Liberty stand-in bench sets all 64 cells of the array by ``.ic``, the row read holding 1 and every other row 0, and ``measure_read`` in ``wiscell/measure/arcs.py`` fails a run unless every cell of the row starts with \|Q - QB\| of at least 0.9 VDD and still holds its 1 at the end (tested just past 0.9 VDD in ``tests/test_liberty_views.py``). The leakage operating point sets the cells by ``.nodeset`` and fails unless each holds its checkerboard bit. ``make liberty`` on commit afb56d9 and the stand-in bench in ``signoff run signoff/wiscell_views.toml`` on the files of commit 3af26eb (2026-12-25) ran with no failed start.
   * - 32
     - signoff's ``arcs`` check simulates each arc in a transient of its own, replayed through the whole vector sequence, and on the array's 72 arcs a deck of 68 transients did not finish within ngspice's 30-minute limit, so it cannot judge the array's Liberty within CI (design review, finding 22).
     - serious
     - The array's ``[[cell]]`` in the views configuration names a project bench with ``bench`` and a ``reason`` that gives this measurement, and the bench compares three arcs a corner with the Liberty from ``.ic``, at a grid point and between grid points.
     - ``signoff/wiscell_views.toml`` names the bench ``liberty`` with that reason, and signoff reports ``arcs`` as not applicable, with the bench standing in. In ``signoff run signoff/wiscell_views.toml`` on the files of commit 3af26eb (2026-12-25) the bench met its three rows at tt, ss, 1.62 V, 125 C and ff, 1.98 V, -40 C (largest difference 0.52 % and 2.1 ps, against 5 % or 2 ps), its runs took 28 to 38 s each, and the whole configuration took 127 s on two cores (user guide, Liberty stand-in bench). ``tests/test_liberty_views.py`` shows that tables 6 % off fail the difference row and 4 % off pass, and ``tests/test_liberty_tools.py`` that OpenSTA reads the tables as the bench does.
   * - 33
     - A Liberty with ``cell_rise`` and ``cell_fall`` swapped passes every signoff check, because each arc has one output edge and the ``liberty`` check reads no sense without a function (design review, finding 23).
     - serious
     - The stand-in bench reads each table by its kind, requires ``cell_rise`` and ``rise_transition`` on every WL arc and ``cell_fall`` and ``fall_transition`` on every PRE_B arc, counts 72 arcs, and a row binds a sense error count of zero. The fault ``liberty_rise_fall_swapped`` must fail that row.
     - The rows ``liberty_sense_errors`` (0) and ``liberty_arcs`` (72) of ``signoff/wiscell_views.toml``. The fault ``liberty_rise_fall_swapped`` (a patch of ``wiscell/views/liberty.py``, rebuilt with ``make views``) gave 306 sense errors at each corner and was caught in ``signoff run signoff/wiscell_views.toml`` on the files of commit 3af26eb (2026-12-25), in which signoff's own ``liberty`` check notes that it checks no senses of this cell. ``tests/test_liberty_views.py`` applies the patch to a copy of the writer (288 errors in a made-up file), and shows that one swapped arc and one missing arc fail.
   * - 34
     - At the views' 500 ps word-line transition, writes of the published 190 ps width, found at 40 ps edges, kept the old value.
     - serious
     - Write checks use 500 ps edges.
     - ``make timing`` on commit 113ed62 (530 ps); published-timing bench.
   * - 35
     - No check bounded EQ_B's low pulse. With PRE_B high, a short pulse after an opposite read flipped the cell unseen by the models.
     - serious
     - EQ_B low became a check, kept by the models.
     - ``make timing`` of 08877b4 and the published-timing bench.
   * - 36
     - The pair's own layout tied no body: no tap, and an n-well ending at its edge.
     - minor
     - The pair alone carries a P+ and an N+ tap; the bitcell places its untapped core.
     - Sign-off drc and lvs of ``wiscell_pair``.
