wiscell user guide
==================

wiscell draws SRAM leaf cells for SKY130 from typed Python descriptions. Each cell is a frozen dataclass whose lengths are integers in nm on the 5 nm grid. From one description the library writes the cell's SPICE subcircuit, its GDS and its LEF, so the three views can't drift apart. The cells use ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` only and are drawn under the kit's ordinary logic rules, with no SRAM special-rule layer.

Building the cells
------------------

Run ``make`` to write all the views into ``build/``, and ``make check`` to run the tests and the whole sign-off. To build single cells, run ``python -m wiscell build [CELL ...]``. If you give a length that is off the grid, negative, or below the rule that applies, the build raises an error that names the value and the rule, and nothing is written.

Rule values live in ``wiscell/tech.py``. Each one names the rule number that the kit's DRC decks print for it, and a test compares each value with the deck it names, so a mistyped rule fails the tests.

Bitcell
-------

``wiscell_bitcell`` is a 6T cell of 2.66 x 3.925 um (10.44 um\ :sup:`2`), the size that ``make`` prints on commit 6766542. Sign-off judges its area in the stretch row ``bitcell_area``. Its rows, from the south edge, are:

=====================  ==================================================================
Row                    Holds
=====================  ==================================================================
P+ tap                 tied to VSS
Word-line poly         joins the two access gates, with one contact to the metal 2 strap
nMOS row               AX1, PD1, PD2, AX2 on one diffusion (BL, Q, VSS, QB, BLB)
Cross-coupling tracks  two li tracks: QB to the left gate (lower), Q to the right gate (upper)
pMOS row               PU1, PU2 (Q, VDD, QB)
N+ tap                 in the n-well, tied to VDD
=====================  ==================================================================

The two gate contacts sit on different li tracks, so the two cross-couplings pass each other in li and poly and the cell needs no metal for them. The access diffusion is as wide as the access device (0.42 um) and widens to the pull-down width past the Q and QB contacts.

==========  =========  ===============================
Device      W/L (um)   Connects
==========  =========  ===============================
PD1, PD2    0.64/0.15  Q or QB to VSS
PU1, PU2    0.42/0.15  Q or QB to VDD
AX1, AX2    0.42/0.18  BL to Q, BLB to QB, gate WL
==========  =========  ===============================

=====  =========  =====  ===================================
Pin    Direction  Layer  Runs
=====  =========  =====  ===================================
BL     inout      met1   north to south, abuts N and S
BLB    inout      met1   north to south, abuts N and S
VSS    ground     met1   north to south, abuts N and S
VDD    power      met1   north to south, abuts N and S
WL     input      met2   east to west, abuts E and W
=====  =========  =====  ===================================

You can change any size, and the plan of the cell follows from the sizes and the rules. A probe recorded with commit 9e2585d (2026-12-24, not part of CI) built the cell with the pull-down sized as the access device (0.42/0.18) and with PD 0.84/0.15, PU 0.55/0.18 and AX 0.55/0.15, and both passed the kit's KLayout deck, Magic's full rules and LVS under ``signoff run --only drc,lvs``. The configuration that listed the probe's cells is not kept in the repository.

The storage nodes are labelled Q and QB on li. Q is on the BL side, and the cell stores 1 when Q is high. Magic's extraction names them ``q`` and ``qb``, which ngspice reads as the same names, so in a bench you probe and set ``xdut.q``.

Taps of the bitcell
~~~~~~~~~~~~~~~~~~~

The bitcell carries its own taps. Magic's full rules require a metal-connected N+ tap in each n-well (nwell.4) and a tap within 15 um of each diffusion, and sign-off runs them on each listed cell alone. In this layout the pMOS row lies above the nMOS row, so the n-well is a band that runs east to west across the cell. Cells stacked north to south in a column therefore have separate n-wells, and a tap cell above or below can't share them, which rules out listing the bitcell as a row cell between tap cells. Its own taps cost two tap rows, about 0.9 um of the cell's height. Because each bitcell ties its wells, the tap strips of a column are not needed for the tap rules, and they stay in the column's plan as extra well ties.

Cross-coupled pair
~~~~~~~~~~~~~~~~~~

``wiscell_pair`` is the bitcell's four storage devices alone, PD1, PD2, PU1 and PU2 at the sizes above, in a cell of 1.83 x 3.87 um, the size that ``make`` prints on commit ecdb6bc. The bitcell places the pair's core, the devices with their gates, contacts and li, and ties it with the bitcell's own taps. Alone, the pair carries a P+ tap to VSS below the nMOS row and an N+ tap to VDD above the pMOS row, in an n-well that encloses the pMOS diffusion by 0.18 um (diff/tap.8) on both sides. Q and QB are pins on li, and VDD and VSS on metal 1 pads over the taps. Sign-off holds it to drc, lvs, pex and lef like the other listed cells.

Tap strip
---------

``wiscell_tap`` is as wide as the bitcell and 1.395 um high. Its n-well at the south edge holds an N+ tap to VDD and continues the n-well at the north edge of the cell below. Its P+ tap to VSS sits at the north edge, facing the P+ tap at the south edge of the cell above. Implants at both edges run to the edge so that they merge with the neighbour's. The metal 1 rails of the bitcell (BL, VSS, VDD, BLB) pass through at the same places, and VDD and VSS are contacted to the taps. For another cell, ``TapStrip.for_cell`` derives the rails from that cell's north-south pins.

A probe recorded with commit 5c387e1 (2026-12-24, not part of CI) stacked bitcell, tap strip, three bitcells, tap strip and bitcell, and placed two such stacks side by side, and the stacks passed the kit's KLayout deck and Magic's full rules under ``signoff run --only drc``. Its configuration is not kept in the repository. The column slice is such a stack, signed off whole (see Column slice and array).

Sign-off can't run LVS on the tap strip, because it refuses a cell whose schematic holds no device. The project's connectivity check (``wiscell/measure/connectivity.py``) extracts the strip's nets from its GDS with KLayout and stands in. It requires the four rails to be four separate nets, the n-well to be tied to VDD and the P+ tap to VSS. The row ``wiscell:lvs:wiscell_tap`` in ``signoff/pending`` says so.

Finger device
-------------

``FingerDevice(kind, width, length, fingers)`` draws an nfet_01v8 (``"n"``) or pfet_01v8 (``"p"``) of several gate fingers on one diffusion, with width per finger. Sources and drains alternate from a source at the west end. The sources are joined by a li strap below the diffusion, the drains by a metal 1 strap over it, and the gates by a poly strap above it with one contact. Its pins D, G and S are on metal 1. The cell that holds the device draws its well and body tap.

Its netlist writes one instance per finger, so that the schematic matches the drawing finger by finger. Netgen merges the parallel fingers before it compares sizes. A probe recorded with commit a2f4281 (2026-12-24, not part of CI) drew two more device test cells, a 5-finger nfet of 1.0/0.5 with a 1-finger pfet of 2.0/0.15 and a 2-finger nfet of 0.64/0.18 with a 6-finger pfet of 1.26/0.3, and both passed drc and lvs under ``signoff run --only drc,lvs``. Its configuration is not kept in the repository.

Device test cell
----------------

``wiscell_devtest`` holds a 3-finger nfet (0.84/0.15 per finger) beside a P+ tap and a 2-finger pfet (0.55/0.25 per finger) in an n-well beside an N+ tap. ``wiscell_devtest_min`` holds a 1-finger nfet and a 4-finger pfet at the smallest size the rules allow, 0.42/0.15 (diff/tap.2 and poly.1a). Both are listed in sign-off so that LVS holds the finger device generator to the sizes it was given.

========  ====================================
Pin       Meaning
========  ====================================
ND NG NS  drain, gate and source of the nfet
PD PG PS  drain, gate and source of the pfet
VDD       N+ tap, the pfet's body
VSS       P+ tap, the nfet's body
========  ====================================

Guard ring
----------

``ring(row, name)`` in ``wiscell/primitives/guard_ring.py`` draws the guard rings once around a periphery row, however many columns it holds. Next to the row's outline lies a ring of n-well 0.84 um wide (nwell.1), which the cores' n-well bands join at the row's east and west ends. It holds a closed N+ ring to VDD, 0.18 um from the row's outline (diff/tap.10). Outside the n-well, 0.13 um from it (diff/tap.11), a closed P+ ring to VSS runs round everything. Both rings carry licons and li along their whole length, and the ring adds 1.395 um on each side. The nsdm of the N+ ring reaches the row's outline, so that it merges with the nsdm of the cores' N+ rows, and the psdm of the P+ ring reaches the new outline, so that it merges with the psdm of the tap strip above.

Each ring is joined to the row's VSS or VDD metal 1 pins by an mcon where they cross its north and south bars, and the row's pins that lie on its edges run out across the rings to the new outline on the same layer. The ring refuses a row, and nothing is written, when a shape leaves the row's outline, when an n-diffusion outside n-well lies within 0.34 um of the outline (diff/tap.9) or a P+ tap within 0.13 um (diff/tap.11), or when no VSS or VDD pin crosses its ring. Its north side can be given extra room, and the slice and the array use 0.16 um of it, so that the ring's n-well keeps the 1.27 um of nwell.2a from the n-well of the lowest tap strip.

Column tiler
------------

``stack(name, tiles)`` in ``wiscell/tiler.py`` stacks cells north to south into one flat cell, and ``side_by_side(name, tiles, pitch)`` places them west to east. Each ``Tile(drawing, x, mirror, rename)`` gives a cell, its offset from the stack's west edge (0 side by side), whether it is mirrored north to south, and new names for its pins and labels (an array turns WL into WL3 and Q into XR3_5_Q). The first tile is the northmost or the westmost. Before anything is returned, the tiler checks each shared edge, and it raises one error that lists all the problems it found:

- each pin that claims the edge touches it;
- the pins that meet at the edge pair up with the same name, layer, width and position, and an unpaired pin is reported as a name, layer, width or position mismatch, or as missing;
- at a north-south edge the n-well touches the edge over the same x spans from both sides;
- at an east-west edge the n-well, nsdm, psdm and tap touch the edge over the same y spans from both sides, so that a well, an implant or a tap strip's tap row that stops short of the edge or sits at another height is found;
- side by side, each tile is as tall as the first and, where a pitch is given, that wide;
- each shape lies inside its tile, and each offset is on the 5 nm grid and not negative.

A pin of a tile is kept as a pin of the result only where it touches the result's outline. Each tile's boundary is replaced by one for the whole.

Periphery cells
---------------

The four periphery cells are each one bitcell pitch (2.66 um) wide, and each is listed in sign-off alone as the same tile that the column stacks, with no rings. Each holds its pMOS in an n-well band and its nMOS in a p band, one above the other, and each band runs east to west across the whole cell, so that the bands of neighbouring columns merge. Each cell ties its wells with contacted tap rows at its edges, an N+ row to VDD in the n-well band and a P+ row to VSS in the p band, and passes Magic's rules alone.

Each transistor is a strip, a north-south diffusion crossed by east-west gates, with a row of contacts on each contacted node and li from that row to where the node goes. Series devices share an uncontacted node, and the fingers of a device are stacked north to south, so the periphery grows in height, not in width. No diffusion is wider than 1.0 um. BL, VSS, VDD and BLB run north to south on metal 1 at the bitcell's rails, and metal 1 is free in two lanes between them, where gates and nodes drop to metal 1 and climb to metal 2 and metal 3.

=================  =====  ==================  ===================================================
Net                Layer  x in the cell (um)  Runs
=================  =====  ==================  ===================================================
BL                 met1   0.28                north to south through every cell
VSS                met1   1.13                north to south through every cell
VDD                met1   1.53                north to south through every cell
BLB                met1   2.38                north to south through every cell
west lane          met1   0.70                gate and node drops; PRE_B, EQ_B, DR_B and WE climb here
east lane          met1   1.96                gate and node drops
PRE_B, EQ_B, DR_B  met2   level with gates    east to west across the cell that uses it
WE                 met2   at the P+ row       east to west across the write driver
DIN                met3   1.96                from the south edge of the sense inverter into the write driver
DOUT               met3   0.70                from the sense inverter to the south edge
=================  =====  ==================  ===================================================

The controls run east to west, so that the columns of an array share them by abutment, as the bitcells share WL. DIN and DOUT belong to one column each and leave at the south edge on metal 3 within the column's pitch, so the sense inverter, which lies below the write driver, carries DIN through. Gates on BL or BLB are contacted under their rail and joined to it by one mcon.

The cells stack from the north as pull-up, precharge and equaliser, write driver and sense inverter. The pull-up is one n-well band. The precharge and the sense inverter hold their p band to the south, and the write driver holds it to the north, so that the write driver's P+ row faces the precharge's and its n-well band meets the sense inverter's.

============================  ================  ==========================================
Cell                          Size (um)         Size before this layout (um, with its rings)
============================  ================  ==========================================
``wiscell_bitline_pullup``    2.66 x 3.62       8.49 x 6.17
``wiscell_precharge``         2.66 x 9.775      8.49 x 8.29
``wiscell_write_driver``      2.66 x 14.725     8.49 x 9.46
``wiscell_sense_inverter``    2.66 x 6.235      8.49 x 6.04
============================  ================  ==========================================

The sizes are those printed by ``make`` on commit 561992a and, before, on commit a79114e. The four cells of a column are 34.355 um high together.

The cells
~~~~~~~~~

Sizes are W per finger and L in um. A device of several fingers is drawn and netlisted as that many devices in parallel.

==========================  ====================================  ==================================================
Cell and pins               Device                                Size
==========================  ====================================  ==================================================
``wiscell_precharge``       precharge pMOS, VDD to BL and to BLB  1.0/0.15 each, gate PRE_B
BL BLB PRE_B EQ_B VDD VSS   equaliser pMOS, BL to BLB             4 x 1.0/0.15, gate EQ_B
\                           equaliser nMOS, BL to BLB             4 x 0.5/0.25, gate EQ
\                           inverter EQ_B to EQ                   pMOS 1.0/0.15, nMOS 0.42/0.15
``wiscell_write_driver``    inverters DIN to DINB and WE to WEB   pMOS 0.84/0.15, nMOS 0.42/0.15
BL BLB WE DIN VDD VSS       pMOS stack VDD, DINB, WEB, BL         0.84/0.15 each
\                           nMOS stack BL, WE, DINB, VSS          2 x 1.0/0.15 each
\                           pMOS stack VDD, DIN, WEB, BLB         2 x 0.42/0.15 each
\                           nMOS stack BLB, WE, DIN, VSS          4 x 0.57/0.15 each
``wiscell_sense_inverter``  pMOS, VDD to DOUT                     0.42/0.15, gate BLB
BLB DOUT VDD VSS BL DIN     nMOS, DOUT to VSS                     2 x 1.0/0.15, gate BLB
\                           dummy pMOS, source and drain on VDD   0.42/0.15, gate BL
\                           dummy nMOS, source and drain on VSS   2 x 1.0/0.15, gate BL
``wiscell_bitline_pullup``  pMOS, X to BL, gate BLB               0.42/0.15
BL BLB DR_B VDD VSS         pMOS, X to BLB, gate BL               0.42/0.15
\                           pMOS, VDD to X                        0.84/0.15, gate DR_B
==========================  ====================================  ==================================================

The write driver's two clocked inverters drive BL to DIN and BLB to its complement, both full-swing, while WE is high, and both outputs are off while WE is low. The BLB driver's devices are folded into more, narrower fingers than the BL driver's (see the table), so that its strips have room for gate contacts in both lanes. Its pMOS keeps the BL driver's total width. Its nMOS is wider in all, 2.28 um against 2.0 um, because narrower fingers give less current for each um (see Before and after the layout at the pitch). The BL driver's nMOS sits further west than the other strips, so that it reaches the BL rail and still has its WE gates in the east lane. In the sense inverter DIN only passes through. Above the inverter sit copies of its two devices with their gates on BL and their sources and drains on their supply rail. They load BL as the inverter's input loads BLB and draw no current, so that the equaliser and the pull-up see lines of equal capacitance (see Column slice and array). The nMOS equaliser is 0.25 um long because, near VDD/2 at ss, 1.62 V, -40 C, the kit's models give a 0.25 um device more current for each um of width than a 0.15 um one, as the sizing probes below found.

Commit 3c83d31 took these sizes from schematic probes with a column's load on each line (16 bitcells and 20 fF of wire). The probes were not part of CI, and their decks and figures are not kept in the repository, so only their conclusions are given here. At the equaliser's weakest corner (ss, 1.62 V, -40 C) a wider pMOS equaliser, up to 12 um, or a 2 ns EQ_B window narrowed the gap left between the lines only a little. Each finger adds junction capacitance to both bit-lines, which the binding precharge read pays for, so the equaliser stays at 4 um. The gap that the pull-up read can stand is set by its bench (see The pull-up gap limit). The sense inverter keeps the 2 um nMOS of the plan. Its threshold at ss, 1.62 V, 125 C is about 0.70 V (see Schematic check), not the 0.65 V of the plan. The probes reached 0.65 V only with a far wider nMOS, which loaded BLB so much that a read of 1 at that corner was slower than with 2 um.

Schematic check
~~~~~~~~~~~~~~~

The periphery bench (``benches/periphery.sp`` with ``benches/periphery.py``) holds three columns of 16 bitcells and 20 fF of wire per line, each with all four periphery cells, plus a lone sense inverter and two lone pull-ups. Column zero writes a 0 into row 0 and then precharges, column one writes a 1, and the third column equalises from BL at 0 V and BLB at VDD with the precharge, driver and pull-up off. In the two writes the row's WL rises 50 ps before WE, so the driver starts against the cell that it overwrites, which is harder than the column's write order (WE with DIN first, then WL). In the two written columns each row off the word-line holds the value that the driver writes over, so that each of their access devices leaks into the line that the driver pulls low. Each cell of the third column holds 1. The run fails unless each cell starts with \|Q - QB\| of at least 0.9 VDD, both written cells flip, the other cells keep their values, and each figure can be measured.

======================  ==========================================================================
Figure                  Meaning
======================  ==========================================================================
sense_threshold_mv      BLB where DOUT crosses VDD/2 in a DC sweep (it must cross once)
sense_rise_ps           BLB falling through the threshold to DOUT rising through VDD/2, 1 ns ramp, 5 fF
driver_low_mv           the low line 0.5 ns after WE rises through VDD/2, the worse of the two writes
driver_fall_ps          WE at VDD/2 to the low line at 0.1 V, the worse of the two writes
pullup_ua               current into BLB held at VDD - 0.3 V, with BL at 0 V and DR_B low
pullup_leak_na          current from VDD with DR_B high and both lines at 0 V
eq_gap_mv               \|BL - BLB\| when EQ_B rises at the end of a 1 ns window
precharge_restore_ps    PRE_B at VDD/2 to the written low line at VDD - 0.1 V, the slower line
======================  ==========================================================================

``make periphery`` runs it on the schematics at tt, at the two slow extremes and at fs, 1.62 V, 125 C. The figures of ``signoff sim signoff/wiscell.toml periphery --schematic --samples 0`` over all 21 corners on commit 3c83d31, 2026-12-24:

=====================  =========  =======  =======  =======  =======  =======  =======  ========
Corner                 Threshold  Rise     Low      Fall     Pull-up  Leakage  EQ gap   Restore
                       (mV)       (ps)     (mV)     (ps)     (uA)     (nA)     (mV)     (ps)
=====================  =========  =======  =======  =======  =======  =======  =======  ========
tt, 1.8 V, 27 C        738.52     222.13   0.366    152.03   19.625   0.120    3.30     482.67
ss, 1.62 V, -40 C      683.64     406.22   1.098    167.83   13.251   0.007    143.05   701.73
ss, 1.62 V, 125 C      698.60     284.30   2.072    253.22   14.720   2.756    3.54     582.45
fs, 1.62 V, 125 C      779.40     207.94   0.923    257.83   19.677   40.61    4.77     463.12
sf, 1.62 V, -40 C      587.77     381.49   0.886    127.11   12.204   0.007    17.93    722.13
ff, 1.98 V, 125 C      768.68     114.96   0.341    148.50   25.700   72.27    4.99     388.62
=====================  =========  =======  =======  =======  =======  =======  =======  ========

Over the 21 corners the threshold ran from 587.77 mV (sf, 1.62 V, -40 C) to 865.86 mV (fs, 1.98 V, -40 C), the rise from 114.96 to 406.22 ps, and the driver's low line 0.5 ns after WE from 0.177 to 2.072 mV, so each write corner meets the 0.1 V level of the architecture with room. The driver's fall is slowest at fs, 1.62 V, 125 C (257.83 ps). The equaliser leaves 143.05 mV at ss, 1.62 V, -40 C and at most 76.69 mV elsewhere (tt, 1.62 V, -40 C). The pull-up's leakage is largest at ff, 1.98 V, 125 C (72.27 nA). The slowest precharge restore is 722.13 ps (sf, 1.62 V, -40 C).

Sign-off holds the write driver to a project row, ``write_driver_low``, which allows the low line at most 100 mV at tt, at the two slow extremes and at fs, 1.62 V, 125 C, on the extracted netlists. The row names these four corners to keep CI short, and ``make characterise`` runs the bench at every corner on the extracted netlists.

On the extracted netlists the cells' capacitance adds to the lines, and the edges slow down. ``signoff run -j 4 signoff/wiscell.toml`` on commit 3c83d31, 2026-12-24, printed these figures of the bench at the row's four corners, and the row was met with 40.651 mV at worst:

=====================  =========  =======  =======  =======  =======  =======  =======  ========
Corner                 Threshold  Rise     Low      Fall     Pull-up  Leakage  EQ gap   Restore
                       (mV)       (ps)     (mV)     (ps)     (uA)     (nA)     (mV)     (ps)
=====================  =========  =======  =======  =======  =======  =======  =======  ========
tt, 1.8 V, 27 C        738.52     254.74   3.476    246.18   19.625   0.120    2.45     822.61
ss, 1.62 V, -40 C      683.64     445.42   4.595    275.08   13.251   0.007    171.86   1204.17
ss, 1.62 V, 125 C      698.60     325.01   40.651   421.51   14.720   2.793    0.14     1001.70
fs, 1.62 V, 125 C      779.40     241.83   39.577   426.39   19.677   40.65    2.97     795.18
=====================  =========  =======  =======  =======  =======  =======  =======  ========

The bench adds its 20 fF of wire on top of the extracted rails of the bitcells and the periphery cells, so part of the bit-line wire is counted twice and these figures lean to the slow side. The column benches take the lines from the R+C extraction of the slice alone (see Column benches).

Both tables are of the cells of commit 3c83d31, before the layout at the pitch. In those cells the BLB driver's nMOS had the BL driver's 2 x 1.0 um, and the sense inverter had no dummy load on BL, which came with commit c155d86. The row's figures on the cells at the pitch are in Before and after the layout at the pitch.

A second measurement checks the bench's Python measures. ``benches/review/periphery_meas.sp`` repeats the bench deck at tt on the schematics and measures with ngspice's ``meas``. Run with ``ngspice -b`` after ``make`` on commit 3c83d31, 2026-12-24, it gave these figures.

======================  ==========================================
Figure                  ngspice ``meas``
======================  ==========================================
sense_threshold_mv      738.51 mV
sense_rise_ps           222.13 ps
driver_fall_ps          140.36 and 152.03 ps for the two writes
precharge_restore_ps    428.01 and 482.67 ps for the two lines
eq_gap_mv               3.30 mV (0.9978 V against 0.9945 V)
pullup_ua               19.625 uA
pullup_leak_na          0.120 nA
======================  ==========================================

Each is the bench's figure at tt above, where the bench takes the worse of two, to within 0.01 mV for the threshold.

Column slice and array
----------------------

``wiscell_column16`` (16 rows by 1 column) and ``wiscell_array8x8`` (8 rows by 8 columns) come from one generator, ``Array(rows, columns, name)`` in ``wiscell/primitives/column.py``, which places each tile through the column tiler, so that each shared edge is checked for pins, wells, implants and tap rows. Each column is one bitcell pitch wide, and the columns sit side by side at that pitch. From the north the generator places:

- a tap strip;
- groups of at most 8 bitcell rows, the row with the highest word-line first, each followed by a tap strip;
- the periphery row, which holds the pull-up, the precharge and equaliser, the write driver and the sense inverter, each side by side for all the columns, stacked from the north, inside one N+ ring and one P+ ring (see Guard ring).

The bitcells alternate in mirror from row to row, so that two neighbours share their n-well band or face each other with their P+ taps. The mirrors are chosen from the south up, so that the strip under row 0 shows its P+ tap to the guard ring's P+ ring, which holds no n-well. BL, VSS, VDD and BLB run straight down from the bitcells through the periphery at the same x, so no routing tile lies between them. Each row of bitcells or strip pieces ends east and west in a frame 1.395 um wide, as wide as the guard ring, which carries the row's wells, implants, tap rows and word-line strap to the outline. The word-line pins therefore lie on the outline, and each tap strip crosses the whole width of the slice or the array. In a strip the tap rows of each column's piece run to its edges, so that the pieces of neighbouring columns make one row.

==========================  ================  =================  ========================  =============================
Cell                        Size (um)         Area (um2)         Area per bit (um2)        Before the layout at the pitch
==========================  ================  =================  ========================  =============================
``wiscell_column16``        5.45 x 104.29     568.38             35.52                     8.49 x 90.01, 764.18 um2
``wiscell_array8x8``        24.07 x 71.495    1720.88            26.89                     67.92 x 57.215, 3886.0 um2
==========================  ================  =================  ========================  =============================

The sizes are those printed by ``make`` on commit 561992a, and the areas those of ``signoff run`` on that commit. Before, on commit a79114e, the slice was 3.2 pitches wide, and an array of eight 8-row slices of that design (``Column(8)`` of that commit, 8.49 x 57.215 um) side by side would have been 67.92 um wide, 60.72 um2 a bit. Of the array's area a bit in the table, the rows of bitcells take one bitcell's area (see Bitcell). The rest is the bit's share of the tap strips, the periphery and the guard rings, which a taller array spreads over more rows. ``make figures`` reads the x of each BL pin from the array's GDS and prints them: BL0 to BL7 lie at 1.675, 4.335, 6.995, 9.655, 12.315, 14.975, 17.635 and 20.295 um, 2.660 um apart (commit 561992a).

=================  =========  =====  ===========================================================
Pin                Direction  Layer  Where
=================  =========  =====  ===========================================================
WL0 to WL15        input      met2   east to west across the slice, WL0 at the south
PRE_B, EQ_B, DR_B  input      met2   east to west across the periphery
WE                 input      met2   east to west across the periphery
DIN                input      met3   south edge
DOUT               output     met3   south edge
BL, BLB            inout      met1   north and south edges
VDD, VSS           supply     met1   north and south edges
=================  =========  =====  ===========================================================

The array has the same pins, with WL0 to WL7, PRE_B, EQ_B, DR_B and WE shared by all the columns, and DIN0 to DIN7, DOUT0 to DOUT7, BL0 to BL7 and BLB0 to BLB7 one for each column, column 0 at the west. VDD and VSS have a pin on each column's rails.

The storage nodes of each cell are labelled on li in the top cell by their flattened names in the schematic, as XR0_Q to XR15_Q and XR0_QB to XR15_QB in the slice and as XR3_5_Q and XR3_5_QB for row 3, column 5 in the array, so that you can set and probe them by name in a bench, also under a layout fault. In a deck you name the cell as the schematic does, ``xdut.xr3_5.q``. On a clean layout sign-off matches the extraction to the schematic and calls that net ``xr3_5_q``. Under a layout fault it can't match, so it names each net after its label in the top cell and reads the deck's name as ``xr3_5_q`` again, which is why the label carries that name. Labels named by row alone (Q3_5) reached the cells on the clean layout only. Under the fault ``bl_blb_short_pattern`` the pattern bench's ``.ic`` then named a net that did not exist, and the run was void (see Pattern bench). The schematics instantiate the library's cells, 16 ``wiscell_bitcell`` and one of each periphery cell in the slice, 64 bitcells and eight of each periphery cell in the array, written from the same descriptions as the layout, with no ``m=``. Sign-off lists the slice with ``parasitics = "rc"``, because the column's rows bind its R+C extraction, and the array with ``parasitics = "c"``, which keeps the pattern bench's runs short (design review table, row 28). Both list their ports in the order WL, PRE_B, EQ_B, DR_B, WE, DIN, DOUT, BL and BLB, VDD, VSS.

Bit-line capacitance
~~~~~~~~~~~~~~~~~~~~

The equaliser and the cross-coupled pull-up see both bit-lines, so BL carries a dummy load that matches the sense inverter's input on BLB (see Periphery cells). The capacitance of each line of the slice was measured on its R+C extraction (``signoff extract signoff/wiscell.toml wiscell_column16``) in two ways:

- ``benches/review/bitline_cap.sp`` drives one line with a small signal at 10 MHz at tt, with the other line, the word-lines and the controls at fixed levels, and gives the whole load of the line, devices included;
- ``python -m wiscell wiring build/extracted/wiscell_column16.spice wiscell_column16 BL BLB`` adds up the extracted wiring capacitors on the pieces of each line, and of them those between the two lines. ``benches/review/bitline_wiring.sp`` measures the same wiring a second way, by the small-signal probe on the extracted netlist with the transistors taken out, and the wiring between the lines as the current that BL's swing drives into BLB's source.

The figures after the layout at the pitch are from commit 561992a. Those before are from the slice 8.49 um wide, whose periphery ran BL and BLB side by side 0.14 um apart, and whose layout stood unchanged from commit 21bed2d to commit a79114e. All ran at tt on 2026-12-24.

=========================================  =========  =========  ===============  ===============
Figure                                     BL (fF)    BLB (fF)   BL before (fF)   BLB before (fF)
=========================================  =========  =========  ===============  ===============
whole load, lines at 1.8 V                 31.57      30.70      31.22            30.46
whole load, lines at 0.9 V                 31.37      30.67      30.95            30.44
wiring, ``python -m wiscell wiring``       17.72      17.46      17.26            17.03
wiring, small-signal probe                 17.60      17.10      17.01            16.90
between BL and BLB, ``wiscell wiring``     0.41       0.41       3.69             3.69
between BL and BLB, small-signal probe     0.49                  3.81
=========================================  =========  =========  ===============  ===============

At 1.8 V BL carries 2.8 % more than BLB (2.5 % before), and 0.70 fF more at the equaliser's level of 0.9 V (0.51 fF before). The wiring between the two lines fell from 3.69 fF to 0.41 fF, because BL and BLB now run straight down at the bitcell's rails, 2.1 um apart with VSS and VDD between them, and no longer side by side through the periphery. The small-signal probe reads the wiring between the lines 0.08 to 0.12 fF higher than the sum of the capacitors, because with the transistors taken out the storage nodes and the periphery's inner nodes float and couple the two lines through them. For the same reason it reads the wiring of each line 0.1 to 0.4 fF lower.

Tap and guard-ring count
~~~~~~~~~~~~~~~~~~~~~~~~

``python -m wiscell check GDS`` reads the GDS of a slice or an array alone and holds it to a rule that it derives from the design rules and from the word-line pins that it finds, never from the description that drew the GDS. ``make check`` runs it on ``build/gds/wiscell_column16.gds`` and ``build/gds/wiscell_array8x8.gds``. It counts a tap only where it carries a licon, because Magic's latch-up rule counts only contacted taps, so a merged piece of P+ or N+ tap with no licon on it counts nowhere. It fails unless:

- a tap strip lies below the lowest word-line and above the highest, and no more than 8 word-lines lie between two strips;
- each n-diffusion lies within 15 um of a contacted P+ tap, and each p-diffusion within 15 um of a contacted N+ tap in its n-well;
- each n-well region holds a contacted N+ tap;
- there is exactly one closed contacted P+ ring and one closed contacted N+ ring inside it, the periphery lies inside the P+ ring, its pMOS inside the N+ ring, no word-line lies inside the P+ ring, and no diffusion below the bitcell stack's lowest strip lies outside it.

A strip is recognised by what only a strip has, a band across the cell that holds no poly and no diffusion, in which the contacted P+ taps and the contacted N+ taps that belong to no closed ring each cover the whole x extent of the cell's diffusion, with no gap. A bitcell's N+ tap at one edge and the next bitcell's P+ tap at the other edge look like a strip, but the band between them holds the bitcells' transistors. A strip with one column's piece left out leaves a gap, and the guard rings' bars, which also cross the whole width, are no strip, so they can't stand in for a missing strip under row 0. The check prints what it counted and each requirement that fails, and a GDS that it can't read, or that has no word-line pin, fails. On the slice, ``python3 -m wiscell check build/gds/wiscell_column16.gds`` after ``make`` prints the following, the same on commit 561992a and on commit 6766542:

.. code-block:: text

   cell wiscell_column16: 5.450 um wide
   rows (word-lines): 16, WL0 at y = 42.240 um to WL15 at y = 102.510 um
   P+ tap pieces: 23 contacted, 0 uncontacted and not counted
   N+ tap pieces: 24 contacted, 0 uncontacted and not counted
   diffusion x extent: 1.530..3.920 um
   tap strips (contacted P+ and N+ each covering the whole diffusion x extent, no gap allowed): 3
     strip 1: y = 35.010..39.310 um
     strip 2: y = 69.490..71.715 um
     strip 3: y = 102.675..104.290 um
   rows between consecutive strips: 8, 8
   diffusions checked: 100, out of reach: 0
   n-well regions checked: 11, without a contacted N+ tap: 0
   closed P+ rings: 1
   closed N+ rings: 1
   taps: PASS

The south strip reaches down into the guard ring's north bars, because the band between them holds no poly or diffusion either. On the array, ``python3 -m wiscell check build/gds/wiscell_array8x8.gds`` after ``make`` on commit 6766542 prints:

.. code-block:: text

   cell wiscell_array8x8: 24.070 um wide
   rows (word-lines): 8, WL0 at y = 42.240 um to WL7 at y = 66.560 um
   P+ tap pieces: 91 contacted, 0 uncontacted and not counted
   N+ tap pieces: 99 contacted, 0 uncontacted and not counted
   diffusion x extent: 1.530..22.540 um
   tap strips (contacted P+ and N+ each covering the whole diffusion x extent, no gap allowed): 2
     strip 1: y = 35.010..39.310 um
     strip 2: y = 69.490..71.495 um
   rows between consecutive strips: 8
   diffusions checked: 480, out of reach: 0
   n-well regions checked: 6, without a contacted N+ tap: 0
   closed P+ rings: 1
   closed N+ rings: 1
   taps: PASS

Layout plots
~~~~~~~~~~~~

``doc/figures/wiscell_column16.svg`` and ``doc/figures/wiscell_array8x8.svg`` are rendered from the GDS by ``doc/figures/plot_layout.py``. After a change to the layout, run ``make figures`` to render them again. They show n-well, diffusion, tap, poly, li and metal 1 to 3, with north at the top. The plot script also prints the x of each BL pin that it reads from the GDS, and the spacing between neighbours (see Column slice and array).

.. image:: figures/wiscell_column16.svg
   :height: 600px

.. image:: figures/wiscell_array8x8.svg
   :height: 600px

Faults of the slice
~~~~~~~~~~~~~~~~~~~

Sign-off applies three fault patches from ``tests/faults/`` to a copy of the project, builds it and requires a failure. Each patch says in its first lines that it is a deliberate test bug.

======================  ============================================================  ===========================================================================
Fault                   Patch                                                         Must fail
======================  ============================================================  ===========================================================================
``tap_strip_removed``   the tap strip north of the top row left out of the generator  the count check, which prints ``no tap strip above the top word-line WL15``
``guard_ring_removed``  the taps of both guard rings left out, wells and implants     the count check, which prints ``closed P+ rings: 0, need exactly 1``
                        kept
``bl_blb_short_lvs``    a metal 2 strap from BL to BLB of the first column, over the  lvs of ``wiscell_column16``
                        top tap strip
======================  ============================================================  ===========================================================================

The array's fault ``bl_blb_short_pattern``, which the pattern bench must catch, is described with that bench (see Pattern bench).

Column benches
--------------

Four benches under ``benches/`` run on the R+C extraction of ``wiscell_column16``, each an ngspice deck with a Python post script. Their crossings, integrals, swing distances and stored-bit checks are in ``wiscell/measure/waves.py`` and ``wiscell/measure/column.py``, with short tests in ``tests/test_waves.py`` and ``tests/test_column_benches.py``. Each deck sets all the cells through the Q and QB labels of the top cell (``.ic`` in the transients, ``.nodeset`` in the leakage bench), and its post script fails the run unless each cell starts with \|Q - QB\| of at least 0.9 VDD and ends holding its value. In a deck you name a cell as in the schematic, ``xdut.xr15.q`` for the label XR15_Q. On the extraction sign-off gives the piece that carries the label the name ``xr15_q``, and the post scripts read both spellings. In each column bench DOUT carries the specification's load of 5 fF, and so does the lone sense inverter of the read bench.

=========  ====================================  ==================================================================
Bench      Prints                                Rows
=========  ====================================  ==================================================================
read       ``access_ns``, ``swing_margin_mv``,   read_access and swing_margin, 21 corners
           ``threshold_mv``
pullup     ``errors``, ``eq_gap_mv``,            pullup_read_errors and pullup_read_gap (the project's), 21 corners
           ``split_mv``
energy     ``read_fj``, ``pullup_fj``,           read_energy at tt; pullup_energy_ratio (stretch) at tt
           ``pullup_ratio``
leakage    ``standby_na``                        standby_leakage at tt
=========  ====================================  ==================================================================

Timing of the column
~~~~~~~~~~~~~~~~~~~~

The column's timing is held in the ``.param`` lines of the read bench (``benches/read.sp``), and the table names the parameter of each interval. Every edge takes 40 ps (``edge``) from 0 to 100 %, and each time below is from 50 % to 50 %. The first cycle starts 0.2 ns (``lead``) into the run.

================  ======  ===========================================  ==================================================
Interval          Value   From, to                                     Parameter
================  ======  ===========================================  ==================================================
cycle             5 ns    PRE_B rising to PRE_B rising                 ``cycle``
PRE_B to WL       0.3 ns  PRE_B rising to WL rising                    ``separation``
WL high           2 ns    WL rising to WL falling                      ``wl_high``
DIN and WE setup  0.2 ns  DIN and WE rising to WL rising, in a write   ``setup``
WE hold           0.1 ns  WL falling to WE falling                     ``we_hold``
DR_B delay        0.5 ns  WL rising to DR_B falling, in a read         ``drb_delay``
DR_B hold         0.1 ns  WL falling to DR_B rising                    ``drb_hold``
PRE_B after WL    0.2 ns  WL falling to PRE_B falling                  ``preb_after``
PRE_B low         2.5 ns  PRE_B falling to PRE_B rising                the rest of the cycle
DOUT sample       50 ps   before WL falls, inside DOUT's valid window  ``SAMPLE_BEFORE`` in ``wiscell/measure/column.py``
================  ======  ===========================================  ==================================================

The pull-up read has its own cycle, stated in the pull-up bench: 5 ns from EQ_B falling to EQ_B falling, EQ_B low for 1 ns, WL rising 0.1 ns after EQ_B rises, WL high for 2 ns, DR_B falling 0.3 ns after WL rises and rising 0.1 ns after WL falls, and PRE_B high throughout. The energy bench uses both cycles, and a test (``tests/test_column_benches.py``) holds the three decks to the same values.

The pull-up bench names its own intervals ``eq_low`` (EQ_B low), ``eq_to_wl`` (EQ_B rising to WL rising) and ``pullup_drb_delay`` (WL rising to DR_B falling), and it shares ``edge``, ``lead``, ``cycle``, ``wl_high`` and ``drb_hold`` with the read bench. To change the column's timing, you change the ``.param`` lines of ``benches/read.sp`` or ``benches/pullup.sp`` and the same lines of ``benches/energy.sp``, which runs both cycles. For the read cycle you also change the timing in ``benches/pattern_deck.py`` and run ``make decks``, which rewrites ``benches/pattern.sp``. ``tests/test_column_benches.py`` fails when the read, pull-up and energy decks disagree, and ``tests/test_pattern_bench.py`` fails when the pattern deck disagrees with the read bench. The DOUT sample is set outside the decks, by ``SAMPLE_BEFORE`` in ``wiscell/measure/column.py``, which the post scripts of the column benches and of the pattern bench share and which the pattern deck's writer copies into its deck.

What each bench does
~~~~~~~~~~~~~~~~~~~~

- read: two transients, one for each stored value. Rows 15 (farthest from the sense inverter) and 0 hold the value read and every other row holds its opposite. The four cycles write the opposite value into row 14, read row 15, write the opposite value into row 1 and read row 0, so each read follows a write that leaves the line to be held high at 0 V, and the post script checks that it is below 0.1 VDD when the write's WL falls. A read returns its value when DOUT, sampled 50 ps before WL falls, is at least 0.9 VDD for a 1 or at most 0.1 VDD for a 0; any other level fails the run. ``access_ns`` is WL at 50 % to DOUT at 50 % in a read of 1, the slower of the two rows, and a DOUT that does not rise before WL falls fails the run. ``swing_margin_mv`` is the least of eight signed distances when WL falls through 50 %: in each of the four reads, the threshold less the falling line and the held line less the threshold. The threshold is where DOUT of ``wiscell_sense_inverter``, the cell drawn from the same description as the column's inverter, crosses VDD/2 in a DC sweep in the same run: 20 mV steps, then 0.5 mV steps within 20 mV of the crossing, each of which must cross once. The sweep uses the lone cell because a DC sweep of the whole extracted column takes about 75 ms a point under sign-off's ngspice settings, and the column's own inverter has the same devices: at tt the column's inverter switched at 737.48 mV in the hand-calculation probe below, against 738.52 mV for the lone cell.
- pullup: the column holds a checkerboard (row r holds r mod 2), and four pull-up reads alternate row 15 (a 1) and row 0 (a 0), the first from BL at 0 V and BLB at VDD. Every read therefore starts from the lines that a read of the opposite value left, and the gap that the equaliser leaves works against it. ``errors`` counts the wrong reads (DOUT sampled 50 ps before WL falls, a level between 0.1 and 0.9 VDD counting as wrong) and the rows that end without their value. ``eq_gap_mv`` is the widest \|BL - BLB\| when EQ_B rises through 50 %, and ``split_mv`` the least split of the lines in the direction of the stored value when DR_B falls through 50 %.
- energy: at tt, one transient in the read bench's cycle (write 0 into row 14, read row 15, write 1 into row 1, read row 0, on the checkerboard) and one in the pull-up bench's cycle. Each read's energy is taken over one whole cycle from 0.1 ns before PRE_B rises (or EQ_B falls), so the precharge's restore after the read is inside it: the energy from VDD (the integral of -v i) plus, for each control source, the charge it delivers while its voltage rises, times VDD. ``read_fj`` is the larger of the reads of 1 and 0, ``pullup_fj`` the larger of the last two pull-up reads (a 1 after a 0, a 0 after a 1), and the run fails unless every read returns its value and every cell keeps it (design review table, row 19). The deck runs the two transients with its ``pullup`` parameter at 0 and then at 1.
- leakage: at tt, six operating points in standby (every WL low, PRE_B low, EQ_B high, DR_B high, WE low): all ones, all zeros and the checkerboard, each with DIN low and high, because DIN decides which device of the write driver's DIN inverter leaks. These are the levels of the standby operation in the wiscell architecture (Operations). ``standby_na`` is the largest supply current, and every cell must settle with its pattern's value.

The pull-up gap limit
~~~~~~~~~~~~~~~~~~~~~

The project row pullup_read_gap holds ``eq_gap_mv`` to at most 150 mV at all 21 corners. Each read of the pullup bench follows a read of the opposite value, so the cell must turn the gap round before DR_B falls and the cross-coupled pull-up amplifies whatever split it finds. In the sign-off run of commit 561992a (see Figures below) the cell's split by then, the bench's ``split_mv`` plus the gap, was at least 397.81 mV, the sum of the two at ss, 1.62 V, 125 C. A limit of 150 mV keeps the gap under about 40 % of that, and the widest gap in that run, at ss, 1.62 V, -40 C, is 52.96 mV inside it.

Figures
~~~~~~~

The table gives the figures that the post scripts printed in ``signoff run -j 4`` on commit 561992a, 2026-12-24, on the R+C extraction of the slice at the bitcell pitch. Access and swing margin are also in the run's ``spec/values.csv``.

======================  =========  =========  ==========  =========  =========
Corner                  Threshold  Access     Swing       EQ gap     Split
                        (mV)       (ns)       margin      (mV)       (mV)
                                              (mV)
======================  =========  =========  ==========  =========  =========
tt                      738.52     0.5662     752.52      6.94       689.81
tt, 1.62 V, -40 C       686.96     0.6680     699.49      35.38      583.31
tt, 1.62 V, 125 C       698.83     0.6995     709.43      6.16       489.81
tt, 1.98 V, -40 C       784.36     0.4632     800.08      7.56       884.94
tt, 1.98 V, 125 C       772.67     0.5339     786.79      6.95       751.89
ss, 1.62 V, -40 C       683.64     0.8613     695.50      97.04      482.00
ss, 1.62 V, 125 C       698.60     0.9044     705.14      7.22       390.59
ss, 1.98 V, -40 C       798.94     0.5712     814.14      7.68       793.76
ss, 1.98 V, 125 C       778.02     0.6657     791.51      7.03       635.35
ff, 1.62 V, -40 C       688.55     0.5201     701.64      14.35      676.30
ff, 1.62 V, 125 C       700.08     0.5461     709.70      5.99       589.78
ff, 1.98 V, -40 C       769.41     0.3763     785.67      7.48       965.16
ff, 1.98 V, 125 C       768.68     0.4314     779.92      6.97       864.02
sf, 1.62 V, -40 C       587.77     0.7028     600.99      7.57       657.34
sf, 1.62 V, 125 C       614.24     0.6856     626.67      6.21       574.15
sf, 1.98 V, -40 C       698.10     0.4780     714.51      7.63       967.84
sf, 1.98 V, 125 C       692.11     0.5247     707.80      7.22       851.36
fs, 1.62 V, -40 C       780.20     0.6847     791.94      83.62      477.50
fs, 1.62 V, 125 C       779.40     0.7423     784.95      6.02       411.49
fs, 1.98 V, -40 C       865.86     0.4679     880.92      7.63       808.59
fs, 1.98 V, 125 C       849.74     0.5583     860.21      6.85       656.21
======================  =========  =========  ==========  =========  =========

The run met each row of the column except the stretch row pullup_energy_ratio, which it missed. The worst figure of each row is in the After column of the table in Before and after the layout at the pitch, and the following holds in the same run.

======================  ==========================================================================================
Row                     In the run of commit 561992a
======================  ==========================================================================================
read_access             The worst access is a read of row 0. At tt rows 15 and 0 differ by under 1 ps (0.5655 and
                        0.5662 ns), so the bit-line's wire resistance adds little to the access.
swing_margin            At each corner the least distance is the falling BLB of a read of 1. In the 2 ns WL window
                        BLB reaches 0 V, so the margin is a little above the threshold.
pullup_read_errors      No error at any of the 21 corners.
read_energy             The read of 1 is the larger, 131.63 fJ from VDD and 23.13 fJ of control lines. The read of
                        0 took 105.27 fJ and 23.66 fJ.
pullup_energy_ratio     A stretch row. The pull-up read of 1 took 151.90 fJ, 118.79 fJ from VDD and 33.11 fJ of
                        control lines.
standby_leakage         The figure is with DIN high. With DIN low the column draws 0.7441 nA, and the three patterns
                        draw the same.
======================  ==========================================================================================

The pull-up read saves the restore of one line from 0 V, but it spends that energy again on the equaliser's gates and on the sense inverter's current while the lines sit near VDD/2. The pull-up read study (``unbuilt:study:pullup_read``) takes this up.

Before and after the layout at the pitch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row of the column that its benches met before the periphery was redrawn one pitch wide is still met. Before is the ``signoff run -j 2`` on commit ebf1534 (write_driver_low from the ``signoff run -j 4`` on commit 3c83d31, see Schematic check), after the ``signoff run -j 4`` on commit 561992a, both on 2026-12-24.

==========================  ============  =====================================  =====================================
Row                         Limit         Before                                 After
==========================  ============  =====================================  =====================================
read_access                 at most 1.5   0.8816 ns (ss, 1.62 V, 125 C)          0.9044 ns (ss, 1.62 V, 125 C)
swing_margin                at least 100  601.06 mV (sf, 1.62 V, -40 C)          600.99 mV (sf, 1.62 V, -40 C)
read_energy                 at most 400   175.44 fJ (tt)                         154.75 fJ (tt)
standby_leakage             at most 5     0.9803 nA (tt)                         0.9838 nA (tt)
write_driver_low            at most 100   40.651 mV (ss, 1.62 V, 125 C)          43.213 mV (fs, 1.62 V, 125 C)
pullup_read_errors          at most 0     0                                      0
pullup_read_gap             at most 150   109.44 mV (ss, 1.62 V, -40 C)          97.04 mV (ss, 1.62 V, -40 C)
pullup_energy_ratio         at most 0.8   0.9563, missed (stretch)               0.9815, missed (stretch)
==========================  ============  =====================================  =====================================

The access grew by 23 ps at its worst corner, as BLB now carries 0.24 fF more (see Bit-line capacitance). The read energy fell by 20.7 fJ, nearly all of it in the control lines (46.43 fJ before, 23.13 fJ after), because each control now crosses one pitch of 2.66 um instead of a periphery 8.49 um wide, with no metal 3 spur to the south edge. The write driver's BLB nMOS was first folded into 4 x 0.5 um fingers, the same total width as the 2 x 1.0 um before, and the low line then stood at 92.803 mV at fs, 1.62 V, 125 C in the ``signoff run -j 4`` on commit 9547afd, against 39.577 mV there in the ``signoff run -j 4`` on commit 3c83d31 (see Schematic check). Narrower fingers give less current for each um, so from commit 561992a the fingers are 0.57 um, the widest that keeps their gates in both lanes, and 2.28 um in all. That brought the row back to the figure in the After column. The same probe on 2026-12-25, ``signoff sim signoff/wiscell.toml periphery --corner fs_1v62_125c --samples 0`` on the extracted cells of commit 6766542 and of a copy with ``folded_n_width`` set to 500, gave 43.213 mV with 0.57 um fingers and 92.933 mV with 0.5 um fingers.

Characterisation
~~~~~~~~~~~~~~~~

``make characterise`` runs the read, pull-up and energy benches at all 21 corners with a 2 ps maximum step (sign-off uses 20 ps, see Sign-off time) and the sense sweep in 0.1 mV steps, and the leakage bench at all 21 corners, on the R+C extraction. One run on a clean clone of commit c941884, 2026-12-25 (``make characterise JOBS=2`` under ``taskset -c 2,3``, 53.8 minutes with the bitcell, periphery and pattern benches), on the layout at the bitcell pitch, gave the following against the CI run of the same commit (Run-time budget).

=====================  =====================  =================  ==================
Figure                 ``make characterise``  Sign-off (20 ps)   Where
=====================  =====================  =================  ==================
access, worst          0.9049 ns              0.9038 ns          ss, 1.62 V, 125 C
swing margin, least    601.13 mV              600.74 mV          sf, 1.62 V, -40 C
EQ gap, widest         97.31 mV               97.06 mV           ss, 1.62 V, -40 C
read energy            154.90 fJ              154.59 fJ          tt
=====================  =====================  =================  ==================

The thresholds were the same to 0.01 mV as with the 0.5 mV sweep, and the pull-up bench read no error at any corner. Against the 20 ps runs of Sign-off time, every figure of the three benches stayed within the rule there, and the read, pull-up and energy figures equal those of its 2 ps runs (which used the 0.5 mV sweep). Over the 21 corners, of which sign-off runs only tt for energy and leakage, the energy and leakage benches gave these ranges.

=========================  ==================================  ==================================
Figure                     Least                               Greatest
=========================  ==================================  ==================================
precharge read energy      120.52 fJ at sf, 1.62 V, -40 C      206.94 fJ at fs, 1.98 V, 125 C
pull-up energy ratio       0.8920 at ss, 1.62 V, -40 C         1.1713 at ff, 1.98 V, 125 C
standby leakage            0.1649 nA at sf, 1.62 V, -40 C      615.68 nA at ff, 1.98 V, 125 C
=========================  ==================================  ==================================

The 400 fJ of read_energy would therefore hold at all 21 corners. The pull-up read's ratio was above 1 at ten corners, all at 125 C or 1.98 V. The column leaks 16.96 to 615.68 nA at 125 C and 0.16 to 0.36 nA at -40 C. Because standby_leakage is specified at 27 C, the target's leakage run at all 21 corners ends in a miss of that row, which make reports and ignores, and its run at tt gates the target. The same run's pattern bench read every bit right at the 21 corners (no error, 192 bits each).

The run on commit 52a2b16, 2026-12-24, on the slice 8.49 um wide (layout of commit ebf1534, 10 ps in sign-off then), gave 0.8820 ns, 601.19 mV, 109.79 mV and 175.68 fJ for the four figures of the first table, and no corner's access moved by more than 0.5 ps from its sign-off run.

The corner crossing study (Corner crossings) runs the read and pull-up benches at the crossings of process and RC that the 21 corners leave out, with the slice's wiring scaled to bounds of the kit's spread, and each row held there too. The corner crossing study has not been run again on the slice at the bitcell pitch, so its figures are those of the slice 8.49 um wide.

Hand calculations
~~~~~~~~~~~~~~~~~

Each kind of column figure was compared once, at tt, with a hand calculation built from parts measured alone by ``benches/review/column_hand.sp`` (on the R+C extraction of the same layout and the schematic cells, run with ``ngspice -b`` on 2026-12-24 after ``make`` and ``signoff extract`` on commit 561992a). The made-up waveforms of ``tests/test_column_benches.py`` also check the energy integral against a hand figure (90 fJ from a steady 10 uA over 5 ns plus three control edges of 10 fF at 1.8 V, 187.2 fJ).

.. list-table::
   :header-rows: 1
   :widths: 10 56 12 12 10

   * - Figure
     - Hand calculation
     - Hand
     - Bench
     - Difference
   * - access
     - C(BLB) (VDD - threshold) / mean cell current, 30.74 fF x 1.0628 V / 105.92 uA = 0.3085 ns (the cell sinks 112.66 uA with BLB at VDD and 99.18 uA at the threshold), plus the inverter's rising edge into 5 fF with BLB driven down at that slope, 0.2166 ns
     - 0.5251 ns
     - 0.5662 ns
     - -7.3 %
   * - read energy
     - (C(BLB) + C(DOUT)) VDD\ :sup:`2` for the restore of BLB from 0 V and DOUT's rise, (30.74 + 8.00) fF x 3.24 V\ :sup:`2` = 125.52 fJ, plus (C(PRE_B) + C(WL15) + C(DR_B)) VDD\ :sup:`2`, (3.15 + 2.07 + 1.86) fF x 3.24 V\ :sup:`2` = 22.94 fJ (each capacitance small-signal, C(BLB) the mean of its values at VDD and at VDD/2, C(DOUT) the mean of DOUT low and DOUT high, the others the mean of their values at 0 V and at VDD)
     - 148.47 fJ
     - 154.75 fJ
     - -4.1 %
   * - leakage
     - 16 bitcells at 23.69 pA each, plus the four periphery cells in standby: 605.67 pA with DIN high (365.95 pA with DIN low)
     - 0.9848 nA (0.7450 nA)
     - 0.9838 nA (0.7441 nA)
     - +0.1 % (+0.1 %)

You run the deck from the project root with ``ngspice -b benches/review/column_hand.sp`` after ``make`` and ``signoff extract signoff/wiscell.toml wiscell_column16``. It runs at tt, 1.8 V, 27 C on the R+C extraction of the slice, and the leakage parts run on the schematic cells in ``build/spice``. It prints these figures in its log:

==========================  =======================================================================================
Printed name                Meaning
==========================  =======================================================================================
``threshold_v``             BLB where DOUT of the column crosses VDD/2, with PRE_B off and every WL low
``cell_ua_at_vdd``          current that row 15, holding 1, sinks from BLB held at VDD with WL15 high
``cell_ua_at_vth``          the same with BLB held at the threshold
``c_blb_ff``                small-signal capacitance of BLB, the mean of its values at VDD and at VDD/2
``fall_ns``                 C(BLB) (VDD - threshold) / mean cell current, the hand estimate of BLB's fall
``inverter_ns``             BLB driven down at the hand slope, from BLB at the threshold to DOUT at VDD/2
``access_hand_ns``          ``fall_ns`` plus ``inverter_ns``
``c_pre_b_ff``              small-signal capacitance of PRE_B, the mean of its values at 0 V and at VDD
``c_wl15_ff``               the same for WL15
``c_dr_b_ff``               the same for DR_B
``c_dout_ff``               small-signal capacitance of DOUT with its 5 fF load, the mean of DOUT low and DOUT high
``read_hand_fj``            (C(BLB) + C(DOUT) + C(PRE_B) + C(WL15) + C(DR_B)) VDD\ :sup:`2`
``cell_leak_pa``            supply current of one bitcell in standby (WL low, BL and BLB at VDD)
``periphery_leak_din0_pa``  supply current of the four periphery cells in standby, with DIN low
``periphery_leak_din1_pa``  the same with DIN high
``leakage_hand_din0_na``    16 bitcells plus the periphery, with DIN low
``leakage_hand_din1_na``    the same with DIN high
==========================  =======================================================================================

The hand access takes the cell's current from two DC points with WL already high, so it leaves out the word-line's rise, and it reads 7.3 % short. The hand energy leaves out the sense inverter's through current while BLB passes the threshold, and it reads 4.1 % low. A factor of 2 or a swapped edge (for instance the inverter's falling edge, or energy counted on the falling control edges, which the bench gives back as nearly zero) would show in each row. Before the layout at the pitch (commit ebf1534) the same calculation gave 0.5168 ns against 0.5525 ns, 170.81 fJ against 175.44 fJ and 0.9812 nA against 0.9803 nA.

Pattern bench
-------------

The pattern bench writes and reads three patterns through the transistor-level ``wiscell_array8x8`` on its C extraction, and it is the array's acceptance test. Its deck ``benches/pattern.sp`` is written by ``benches/pattern_deck.py`` from the plan in ``wiscell/measure/pattern.py``. After you change the plan or the writer, run ``make decks`` and commit the deck, because ``tests/test_pattern_bench.py`` fails if the committed deck differs from what the writer gives. The post script ``benches/pattern.py`` prints ``errors`` and ``bits_checked`` for the rows pattern (no error) and pattern_coverage (at least 192 bits), which sign-off runs at tt, ss, 1.62 V, 125 C, ff, 1.98 V, -40 C, sf, 1.62 V, 125 C and fs, 1.62 V, 125 C. It also prints ``dout_one_least_mv``, the lowest DOUT sampled in a read of a stored 1, and ``dout_zero_greatest_mv``, the highest in a read of a stored 0, each with its read and column in the log. No row judges these two, and they show how far the reads stay from the bounds.

=============  =========================================
Pattern        Row r, column c holds
=============  =========================================
checkerboard   (r + c) mod 2
inverse        1 - (r + c) mod 2
walking one    1 in column r, 0 elsewhere
=============  =========================================

Each pattern is written row by row from row 0 to row 7 and then read in the same order, 16 cycles, so the run holds 48 cycles and reads 192 bits. Before the first write every cell is set by ``.ic`` on its labels to the complement of the checkerboard, so that the first writes flip every cell. The cycle is the column's read bench cycle (see Timing of the column), and a test holds its ``.param`` values equal to the read bench's, but for WL high. WL high is the published read width of the timing checks (Hand-over views), so the word-line stays high longer and PRE_B stays low for less than in the read bench, and a test holds the cycle to every published check. A write raises PRE_B, then WE with DIN 0.2 ns before WL, and lowers them in reverse. DIN of a column rises and falls with WE in a write of 1 and stays low otherwise. A read raises PRE_B and WL, lowers DR_B 0.5 ns after WL rises, and raises it 0.1 ns after WL falls. EQ_B stays high, and each DOUT carries 5 fF. The run lasts 240 ns with a 50 ps maximum step.

The post script judges the run as follows:

- every cell must start with \|Q - QB\| of at least 0.9 VDD, at the complement of the checkerboard, or the run fails;
- each cycle must raise the planned word-line, with WE high in a write and low in a read, or the run fails;
- DOUT of each column is sampled 50 ps before the read's WL falls through VDD/2. At least 0.9 VDD reads 1, at most 0.1 VDD reads 0, and a level in between or a wrong value is an error. These are the read bench's bounds, from the one definition in ``wiscell/measure/column.py``, because a DOUT that has not passed them at the sample is a read too slow for the cycle;
- after each pattern's writes (when its first read's WL rises) and after its reads (when the next pattern's first WL rises, or at the end of the run), each cell must hold the pattern's bit with \|Q - QB\| of at least 0.5 VDD, and each cell that does not is an error. The check after the reads catches a read that flips a cell, which the next pattern's writes would hide.

You find each error in the run's log with its pattern, row and column. To keep a fault's run short, the deck stops the transient at each of its 29 checks (ngspice's ``stop`` and ``resume``) and counts wrong bits with the same bounds. The deck's writer and the post script take these checks from one schedule (``schedule`` in ``wiscell/measure/pattern.py``), so that they can't fall at different times. After the first wrong bit it runs to the end of that cycle and ends. A time point is placed on each check, so the deck judges within one short step after the time that the post script samples. The post script counts only the reads of the cycles that the run finished, so a stopped run prints fewer than 192 bits and fails pattern_coverage as well. A run that ends before its last cycle without a wrong bit fails.

The run's cycle and step were fixed from one measured run. At tt and at ss, 1.62 V, 125 C the bench gave the same 192 bits with a 10 ps maximum step as with 50 ps, and every sampled DOUT within 0.004 mV of the 50 ps run's, while a run took 306 s and 272 s against 99 s and 89 s (``signoff sim signoff/wiscell.toml pattern --at max_step=10p`` on commit 2a321c5, against a 21-corner run at 50 ps on the same commit).

Figures
~~~~~~~

The run at all 21 corners that ``make characterise`` makes (``signoff sim signoff/wiscell.toml pattern -j 1 --samples 0`` at the 21 corners, on the pattern deck of commit fa1f87e, whose word-line stays high for the published 2840 ps, 2026-12-25, ``taskset -c 7`` while ``make timing`` used the other seven cores, 1282 s) read every bit right at each corner with the bounds of 0.9 and 0.1 VDD. The table gives each corner's ``dout_one_least_mv`` and ``dout_zero_greatest_mv`` in V and mV, and sign-off's five corners are among them. The run times are those of a core that the timing runs shared.

=================  ======  ============  ============  ==============  ============
Corner             errors  bits_checked  Lowest 1 (V)  Highest 0 (mV)  Run time (s)
=================  ======  ============  ============  ==============  ============
tt, 1.8 V, 27 C    0       192           1.8000002     0.0015          180
tt, 1.62 V, -40 C  0       192           1.6199992     0.0026          135
tt, 1.62 V, 125 C  0       192           1.6199979     0.0061          105
tt, 1.98 V, -40 C  0       192           1.9800002     0.0007          61
tt, 1.98 V, 125 C  0       192           1.9799993     0.0031          58
ss, 1.62 V, -40 C  0       192           1.6199999     0.0065          122
ss, 1.62 V, 125 C  0       192           1.6199982     0.0129          192
ss, 1.98 V, -40 C  0       192           1.9800002     0.0017          127
ss, 1.98 V, 125 C  0       192           1.9799997     0.0049          160
ff, 1.62 V, -40 C  0       192           1.6200002     0.0009          161
ff, 1.62 V, 125 C  0       192           1.6199973     0.0076          71
ff, 1.98 V, -40 C  0       192           1.9800001     0.0003          207
ff, 1.98 V, 125 C  0       192           1.9799968     0.0079          138
sf, 1.62 V, -40 C  0       192           1.6200004     0.0055          105
sf, 1.62 V, 125 C  0       192           1.6199962     0.0062          105
sf, 1.98 V, -40 C  0       192           1.9800003     0.0016          97
sf, 1.98 V, 125 C  0       192           1.9799973     0.0025          96
fs, 1.62 V, -40 C  0       192           1.6199994     0.0016          100
fs, 1.62 V, 125 C  0       192           1.6199996     0.0163          100
fs, 1.98 V, -40 C  0       192           1.9800001     0.0004          119
fs, 1.98 V, 125 C  0       192           1.9799998     0.0135          119
=================  ======  ============  ============  ==============  ============

The lowest DOUT read as 1 was 1.6199962 V, 3.8 uV under VDD, at sf, 1.62 V, 125 C, in the checkerboard read of row 4, column 7, and the highest DOUT read as 0 was 0.0163 mV at fs, 1.62 V, 125 C, in the walking-one read of row 0, column 6. Both lie far inside the bounds (1.458 V and 162 mV at 1.62 V). With the read bench's 2 ns word-line (the run of commit 53b38e9, before the pattern bench took the published read width) the lowest 1 was 1.619959 V and the highest 0 was 0.065 mV, both at ss, 1.62 V, 125 C, so the longer word-line moves no verdict. On the slice, whose bit-lines carry twice as many cells, the slowest access was 0.9044 ns (ss, 1.62 V, 125 C, Figures of the column benches above). The bench checks function at the published timing, and the published-timing bench (Hand-over views) checks the column at exactly those values with DOUT at max_capacitance.

Second measurement
~~~~~~~~~~~~~~~~~~

``benches/review/pattern_meas.sp``, written by the same writer, repeats the bench's stimulus at tt on the array's C extraction for the checkerboard's 16 cycles, and reads DOUT with ngspice's ``meas``. It finds each read's WL fall with ``meas ... when``, samples every DOUT 50 ps earlier with ``meas ... find ... at``, and counts the wrong bits in the control language. Run with ``ngspice -b`` after ``signoff extract signoff/wiscell.toml wiscell_array8x8`` on commit 2a321c5, it read the same 64 bits as the post script's log of the CI run on that commit (32 ones, no wrong bit, 64 bits compared), at the same sample times to the 1 ps that the log prints (42.450 ns for row 0), and with levels within 0.003 mV of the post script's. The writer gives this deck the pattern bench's KLU line too. On commit 83317b8, after ``signoff extract signoff/wiscell.toml wiscell_array8x8``, the deck printed the same 72 measures with its KLU line as without it (no wrong bit, 64 bits compared), in 21.1 s against 29.9 s, each run with ``ngspice -b`` on one core under sign-off's start-up file, the two side by side. The deck also prints the lowest DOUT of the checkerboard's reads of 1 and the highest of its reads of 0 (``vecmin`` and ``vecmax`` of the measures), a second measurement of the post script's ``dout_one_least_mv`` and ``dout_zero_greatest_mv``. Run with ``ngspice -b`` on the deck of commit e86c219 after ``signoff extract signoff/wiscell.toml wiscell_array8x8`` (its extraction equals that of the sign-off runs, because no layout changed), it printed 1.800002 V and 0.53 uV. The post script's log of the tt run in the table above gives 1.800002 V as the lowest of the same 32 reads of 1 and 0.000001 V, at its 1 uV resolution, as the highest of the 32 reads of 0.

Fault
~~~~~

``bl_blb_short_pattern`` draws the metal 2 strap of ``bl_blb_short_lvs`` from BL3 to BLB3 of the array, over the top tap strip, and sign-off requires spec:pattern to fail with it. Sign-off refuses to extract a cell whose two ports lie on one net ("the ports BL3 and BLB3 are shorted"), and a run that can't be extracted is no catch. The strap's middle therefore carries the metal 2 resistor marker (69/13), so that Magic extracts the strap as a ``sky130_fd_pr__res_generic_m2`` of w = 0.26 um and l = 1.3 um, about 0.6 ohm at 0.124 ohm a square, which is a short beside the write driver. In the CI run of commit aaea089 (Run-time budget) the faults check caught it at all five corners. In column 3 the writes of 1 into rows 0, 2, 4 and 6 did not land, and each run stopped after 9 of its 48 cycles with 4 or 5 errors and 8 bits compared, in 11 to 45 s. With both lines joined, a cell holding 0 pulls BLB down with BL, so a read of column 3 tends to return 1 (DOUT3 was 1.7775 V in the read of row 0 at tt), and the stored-bit check finds the fault before the first read of 0 does.

Bitcell benches
---------------

Four benches under ``benches/`` characterise ``wiscell_bitcell``. Each is an ngspice deck with a Python post script that reads the deck's data files and prints the figures. Sign-off runs them on the extracted netlist at the 21 corners of the specification, and the snm and retention benches also on 40 fixed-seed mismatch samples at tt. The ncurve bench feeds no row of the specification, so sign-off skips it, and ``make characterise`` runs it.

=========  ===========================================  ==============================================
Bench      Prints                                       Rows of the specification
=========  ===========================================  ==============================================
snm        ``read_mv``, ``hold_mv``, ``agree_mv``       read_snm, read_snm_margin, read_snm_mc, hold_snm, snm_agreement, snm_agreement_mc
ncurve     ``svnm_mv``, ``sinm_ua``, ``wtv_mv``,        none
           ``wti_ua``
write      ``trip_mv``                                  write_trip
retention  ``drv_mv``                                   retention_voltage, retention_voltage_mc (stretch)
=========  ===========================================  ==============================================

Each deck sets its cells with ``.nodeset`` and first writes an operating point with WL low. The post script fails the run unless that point has \|Q - QB\| of at least 0.9 VDD, because a symmetric cell that nothing sets solves to Q = QB near 0.8 V. Each deck uses one ngspice thread and ``reltol=1e-5`` with ``vntol=1e-8``, because at the default tolerance the swept curves are not monotone to the millivolt.

Static noise margin
~~~~~~~~~~~~~~~~~~~

The snm bench holds two copies of the cell with both bit-lines at VDD. In copy A a source forces Q and the bench reads QB. In copy B a source forces QB and the bench reads Q. WL is at VDD for the read butterfly and at VSS for the hold butterfly.

The first method takes the largest square that fits in each lobe of the butterfly, in axes turned by 45 degrees (Seevinck's method). Along each 45 degree line the two curves are a square's diagonal apart, so the side of a lobe's largest square is the largest gap between the curves inside the lobe, divided by root 2. The SNM is the smaller lobe.

The second method closes the same two copies into a loop. A controlled source makes QB of copy B equal QB of copy A plus a DC noise voltage, and the loop residual (Q of copy B, less the noise voltage, less Q of copy A) is swept against the forced Q of copy A. While the cell is still bistable the residual crosses zero three times. The deck bisects the noise voltage to 1 mV for each sign, the post script recounts the crossings of the final bracket (three or five at its lower end, one at its upper end), and the SNM is the smaller of the two lower ends. ``agree_mv`` is the larger of the read and hold differences between the two methods.

At a corner where the pull-downs are strong and the pull-ups weak and cold (sf, 1.62 V, -40 C) the read curves meet five times, because a weak third stable state lies near the middle. Both methods then take the outer lobes, whose squares are the ones that a disturbance must cross to flip the cell, and the inner lobe (about 5 mV there) is ignored.

N-curve
~~~~~~~

The ncurve bench keeps the cell intact with WL and both bit-lines at VDD, forces Q from just below VSS to just above VDD, and records the current that the source pushes into Q. The curve crosses zero at the stable point A (Q low), the trip point B and the stable point C (Q high).

=========  ============================================================
Figure     Meaning
=========  ============================================================
svnm_mv    static voltage noise margin, B less A
sinm_ua    static current noise margin, the largest current into Q between A and B
wtv_mv     write-trip voltage, C less B
wti_ua     write-trip current, the largest current out of Q between B and C, given as a positive number
=========  ============================================================

A curve whose current flows the wrong way between its crossings fails the run, so a reversed probe can't pass unnoticed.

Write trip
~~~~~~~~~~

The write bench sets the cell to 1, holds WL and BLB at VDD and sweeps BL from VDD down to VSS. ``trip_mv`` is the BL voltage at which Q and QB cross. The run fails unless the cell holds 1 at the start of the sweep and Q and QB cross exactly once.

Retention voltage
~~~~~~~~~~~~~~~~~

The retention bench closes two hold copies into a loop with no noise voltage and bisects the supply to 1 mV for the lowest value at which the loop residual still crosses zero three times, which is where the hold SNM reaches zero. Both copies sit in hold, with WL at VSS and their bit-lines tied to the supply that the bisection moves. ``drv_mv`` is the upper end of the final bracket, the lowest supply that was seen to hold.

Running the benches
~~~~~~~~~~~~~~~~~~~

To run one bench and print its figures, run ``signoff sim signoff/wiscell.toml snm --corner tt``, and add ``--schematic`` to run it on the schematic while you design. ``make characterise`` runs all four benches at all 21 corners with finer steps than sign-off uses (curve step 0.25 mV, loop step 0.5 mV, Q step 0.25 mV, BL step 0.1 mV, 3000 supply points), and the periphery and column benches too (see Column benches, Characterisation). ``make mc`` runs the snm bench on 500 mismatch samples at tt and prints their count, mean, sample standard deviation, least and greatest. Neither target runs in CI.

Measured figures
~~~~~~~~~~~~~~~~

The worst figure of each bitcell row of the specification, from ``signoff run -j 2 signoff/wiscell.toml`` on commit aad0caf, 2026-12-24, on the extracted netlist at the 21 corners of the specification and on 40 fixed-seed mismatch samples at tt. Every row was met.

=====================  ===========  ==========  ==================  ==========  ==================
Row                    Limit        Worst       Where               At tt       Range
=====================  ===========  ==========  ==================  ==========  ==================
read_snm               >= 120 mV    295.87 mV   sf, 1.62 V, 125 C   394.94 mV   295.87 to 485.42
read_snm_margin        >= 240 mV    295.87 mV   sf, 1.62 V, 125 C   394.94 mV   295.87 to 485.42
read_snm_mc            >= 60 mV     344.21 mV   tt, sample 1                    344.21 to 408.13
hold_snm               >= 400 mV    582.74 mV   sf, 1.62 V, -40 C   711.61 mV   582.74 to 814.90
snm_agreement          <= 5 mV      1.81 mV     ss, 1.62 V, -40 C   0.58 mV     0.08 to 1.81
snm_agreement_mc       <= 5 mV      0.93 mV     tt, sample 23                   0.06 to 0.93
write_trip             >= 300 mV    372.65 mV   fs, 1.62 V, 125 C   626.63 mV   372.65 to 900.61
retention_voltage      <= 700 mV    439.9 mV    fs, 1.98 V, 125 C   183.7 mV    83.8 to 439.9
retention_voltage_mc   <= 700 mV    275.1 mV    tt, sample 5                    144.1 to 275.1
=====================  ===========  ==========  ==================  ==========  ==================

The retention voltage does not depend on the corner's supply, because the bench sets the supply itself. In that run each pair of corners that differ only in supply gave figures within 0.6 mV of each other.

The ncurve bench, which no row uses, gave at tt on the extracted netlist (``signoff sim signoff/wiscell.toml ncurve --corner tt`` on commit 6766542, 2026-12-25) an SVNM of 644.64 mV, an SINM of 207.43 uA, a WTV of 957.57 mV and a WTI of 29.44 uA.

One ``make mc`` run on commit aad0caf, 2026-12-24 (500 fixed-seed mismatch samples at tt on the extracted netlist, 16 minutes under ``taskset -c 2-7``):

=================  =========  =====================  =====================  =====================
Figure             Mean       Sample std. deviation  Least                  Greatest
=================  =========  =====================  =====================  =====================
read SNM           373.87 mV  18.74 mV               306.37 mV, sample 403  417.63 mV, sample 319
method difference  0.62 mV    0.21 mV                0.06 mV, sample 14     1.02 mV, sample 208
=================  =========  =====================  =====================  =====================

The hold SNM of the same samples ranged from 653.29 to 733.25 mV (standard deviation 14.7 mV). The mean read SNM less three standard deviations is 317.7 mV, above the 240 mV design margin of read_snm_margin, and the least of the 500 samples is 306.37 mV against the 60 mV limit of read_snm_mc. The tt figures without mismatch in that run were the same as in the sign-off run.

One ``make characterise`` run on commit 8eaee37, 2026-12-24 (the 21 corners, extracted netlist, the fine steps above, 10.3 minutes under ``taskset -c 2-7``) gave the same worst figures as the sign-off run to within the coarser steps.

=====================  ==========  ==================  ==========================================
Figure                 Worst       Where               At the sign-off steps (commit aad0caf)
=====================  ==========  ==================  ==========================================
read SNM               295.87 mV   sf, 1.62 V, 125 C   the same
hold SNM               582.74 mV   sf, 1.62 V, -40 C   the same
method difference      0.96 mV     sf, 1.98 V, 125 C   larger (see Measured figures)
write trip             372.27 mV   fs, 1.62 V, 125 C   higher (see Measured figures)
retention voltage      439.9 mV    fs, 1.98 V, 125 C   the same
=====================  ==========  ==================  ==========================================

Its N-curve figures over the 21 corners ranged as follows.

=======  ==================================  ==================================
Figure   Least                               Greatest
=======  ==================================  ==================================
SVNM     459.21 mV at sf, 1.62 V, -40 C      760.65 mV at fs, 1.98 V, -40 C
SINM     128.02 uA at ss, 1.62 V, 125 C      290.86 uA at ff, 1.98 V, -40 C
WTV      757.18 mV at fs, 1.62 V, 125 C      1083.1 mV at sf, 1.98 V, -40 C
WTI      10.00 uA at sf, 1.62 V, -40 C       52.42 uA at ff, 1.98 V, 125 C
=======  ==================================  ==================================

Checks of the measures
~~~~~~~~~~~~~~~~~~~~~~

Each kind of figure is compared once with a hand calculation or a second simulation, in the project's tests (``tests/test_curves.py`` and ``tests/test_bench_checks.py``, which run in CI). The simulated figures below are those that ``python3 -m pytest -s tests/test_bench_checks.py`` printed on commit 6766542, 2026-12-25.

- Largest square: two piecewise-linear inverters have lobes of 316.7 mV and 416.7 mV by the hand calculation in the test's comments, and the code finds both and takes the smaller, with the curves given in either order. The noise-source loop on the same curves brackets 316.7 mV.
- N-curve: on the schematic at tt, SVNM 644.64 mV against 644.64 mV from the butterfly's crossings, WTV 957.57 mV against 957.58 mV, SINM 207.43 uA against 207.40 uA, the current at which a source into Q flips the cell, and WTI 29.44 uA against 29.40 uA, the current out of Q that flips it.
- Write trip: on the schematic at tt the trip is 626.6 mV. A transient that holds BL 20 mV above it for 100 ns keeps the 1 (Q - QB = 1.134 V), and one 20 mV below flips the cell.
- Retention voltage: on the schematic at tt the retention voltage is 183.7 mV. The hold butterfly 3 mV above it has a square of 0.62 mV and three crossings, and 3 mV below it has a square of 0.
- The two SNM methods check each other at every corner and sample through snm_agreement and snm_agreement_mc.
- Step comparison (``python3 -m wiscell steps``, see Sign-off time): ``tests/test_steps.py`` gives it hand values just inside and just past each allowance (1 mV on a 7 mV gap, 1 % of 154.75 fJ, a count that must not move), and it finds the same largest difference with the corners in either order. Two made-up corners, 1.7 mV on a 400 mV split and 3.0 mV on a 960 mV split, given in both orders, show that it names the 3.0 mV as the largest difference and the 1.7 mV as the difference nearest its allowance (42 % of 4 mV).

Views and sign-off
------------------

``make`` writes GDS to ``build/gds/``, SPICE to ``build/spice/``, LEF to ``build/lef/``, the xschem symbols to ``build/xschem/`` and the behavioural models to ``build/verilog/``. The LEF views, the symbols and the models are committed in ``lef/``, ``xschem/`` and ``verilog/`` and compared with a fresh build by the sign-off's ``rebuilt`` check, so after you change a cell in a way that moves them, or the timing table, run ``make views`` and commit them.

``signoff/wiscell.toml`` lists the cross-coupled pair ``wiscell_pair``, ``wiscell_bitcell``, ``wiscell_tap``, ``wiscell_devtest``, ``wiscell_devtest_min``, the four periphery cells ``wiscell_precharge``, ``wiscell_write_driver``, ``wiscell_sense_inverter`` and ``wiscell_bitline_pullup``, the column slice ``wiscell_column16`` with its R+C extraction and the array ``wiscell_array8x8`` with its C extraction. Each passes drc (the kit's KLayout deck and Magic's full rules), pex and lef, and all but the tap strip pass lvs. It also lists the four bitcell benches, whose rows sign-off judges on the extracted bitcell, the periphery bench with the project row ``write_driver_low``, the column's read, pull-up, energy and leakage benches with the project rows ``pullup_read_errors`` and ``pullup_read_gap`` (see Column benches), the published-timing bench with the project row ``published_timing_errors`` (see Hand-over views), the array's pattern bench (see Pattern bench), and six faults that sign-off applies to a copy and that must fail: ``poly_diff_spacing`` must fail drc, ``pulldown_equals_access``, which draws the pull-down as small as the access device, must fail read_snm_margin (design review table, row 6), the three faults of the column slice (see Faults of the slice), and ``bl_blb_short_pattern`` must fail the row pattern (see Pattern bench). The rows of the specification that have no bench yet, and each item not built yet, stand in ``signoff/pending``. A test (``tests/test_pending.py``) maps each ``unbuilt:`` row of the locked list to what shows that its item exists, and fails when a row is dropped before its item exists or stands after it does. It also requires a ``[[fault]]`` for each fault of the specification once the part that the fault guards exists. A test case that fails and is listed under ``misses:`` carries the pytest mark ``miss`` with its row's key, so that pytest expects it to fail while the row stands and fails once it passes, when the row must go.

Hand-over views
---------------

A chip team places the array behind its own row decoder and timing generator, so every WL, PRE_B, EQ_B, DR_B and WE is an input that you drive. The hand-over views describe the column and the array as you see them from there. They give the timing checks that your timing generator must keep, DOUT's max_capacitance, the array's Liberty files at three corners, a behavioural Verilog model that loses data when a check is broken, and an xschem symbol of every listed cell. The datasheet is not written yet, and its row stands in ``signoff/pending``.

DOUT's max_capacitance
~~~~~~~~~~~~~~~~~~~~~~

max_capacitance is the largest DOUT load at which the read access (WL at 50 % to DOUT at 50 %, as the read bench measures it) is at most 1.5 ns at ss, 1.62 V, 125 C on the column's R+C extraction. ``make timing`` sweeps the load from 20 to 40 fF in 1 fF steps in the read bench's cycle, with the word-line held high for 4 ns so that DOUT can settle at every load, and takes the slower of the reads of rows 15 and 0. The sweep is kept in ``doc/timing/max_capacitance.csv``. The access grows by about 19.3 ps a fF, from 1247.5 ps at 20 fF to 1484.9 ps at 32 fF and 1504.2 ps at 33 fF, so max_capacitance is 32 fF. Every view carries it, and every timing check below is found with DOUT at that load.

As a second simulation, the read bench itself ran at 20 fF (``signoff sim signoff/wiscell.toml read --corner ss_1v62_125c --at dout_load=20f``, commit 92f1431 with the load as a parameter) and gave 1.2467 ns for row 15 and 1.2473 ns for row 0, against 1246.8 ps and 1247.5 ps from the sweep. At 22 fF and above the read bench fails its own run, because DOUT is still under 0.9 VDD when its 2 ns word-line closes, which is why the read's word-line width is a timing check of its own.

.. include:: timing/timing.rst

Running make timing
~~~~~~~~~~~~~~~~~~~

``make timing`` runs the load sweep (``signoff sim signoff/timing.toml loads``), writes ``doc/timing/max_capacitance.csv``, and then runs ``python -m wiscell timing sweep build/timing``. That command runs the timing bench of ``signoff/timing.toml`` once for each check in the order of the table above, twice over. Each run finds one check at the 21 corners in parallel (``JOBS``, default 2) and prints a line per corner. ``benches/timing.py`` finds the check at its corner by bisection on the column's R+C extraction, writing one deck a run from ``benches/timing_deck.py``, and drops each run's waveforms once it has judged them. Its minutes are in the Run-time budget. The table above was found on commit 08877b4. A new check has no value in the table until a run finds it, and the build of the models needs every check's value, so to find one for the first time build the layouts first and run ``make -o all timing``. The tables of every corner are kept in ``build/timing/``, and ``python -m wiscell timing checks build/timing`` writes ``doc/timing/checks.csv`` and the page above from them again. After ``make timing``, run ``make decks`` and ``make views`` and commit ``doc/timing/``, ``benches/published.sp``, ``benches/pattern.sp`` and ``verilog/``, because the published-timing bench, the pattern bench and the behavioural models take their values from the table.

Each check's runs are these, each from ``.ic`` on every cell and on BL and BLB:

==============  ==================================================================================================
Check           Runs
==============  ==================================================================================================
WL high, read   a write of 0 into row 14 and a read of the 1 in row 15, every other row holding 0, WL at the largest input transition; and a pull-up read of that 1 right after a pull-up read of the 0 in row 14, as for EQ_B low but with both word-lines at the largest input transition
WL high, write  a write of 0, and one of 1, into row 15 over the opposite held in every row, then a read of it, both word-lines at the largest input transition
PRE_B low       a write of 0 (and one of 1) into row 14 with a 2 ns word-line, then a read of row 15, which holds the opposite, every other row holding the bit written
EQ_B low        a pull-up read of row 15 holding 0 (and 1) right after a pull-up read of the opposite in row 14, every other row holding the opposite too, with PRE_B high from before the first read to the end, so that only EQ_B's pulse joins the lines that the first read left split the other way
PRE_B to WL     as WL high, write
EQ_B to WL      as EQ_B low
DIN, WE setup   as WL high, write, with DIN at the old value before its change
DIN, WE hold    as WL high, write, with DIN back at the old value after its hold
DR_B after WL   as EQ_B low
==============  ==================================================================================================

A run fails when a read's DOUT, sampled 50 ps before its WL falls, does not read its bit by the column's bounds (0.9 and 0.1 VDD), when a cell ends other than planned or with \|Q - QB\| under 0.9 VDD, or, in a PRE_B-low run, when DOUT is above 0.1 VDD as the read's PRE_B rises. A run whose cells do not start as planned is an error, never a fail. The bisection runs the top of the check's range first, which must pass, then the bottom, which ends the search when it passes too, then halves the range to 5 ps or less. The setup, hold and order checks end their range at the read and pull-up benches' own values (PRE_B to WL 300 ps, setups 200 ps, holds 100 ps, EQ_B to WL 100 ps, DR_B after WL 300 ps), and EQ_B low runs from 40 ps, the shortest pulse that 40 ps edges draw, to the pull-up bench's 1000 ps.

Note these limits of the characterisation:

- WE rising earlier than DIN changes drives the old value onto the lines first. A first run of ``make timing`` with ranges of 1.28 ns on the setups and holds failed at the top of the WE-setup range at several corners (ss, 1.62 V, 125 C and ff, 1.98 V, -40 C among them), where WE rose 1.28 ns before WL while DIN changed later. So keep DIN valid before WE rises, or WE within 200 ps of WL, which is as far as the setups were characterised.
- The holds are characterised up to 100 ps. In the same first run a WE hold of 1.28 ns failed at most corners, because WE was still high when the next read's WL rose, which makes that read a write, as it does in the behavioural model. Lower WE before PRE_B falls.
- A PRE_B-low run follows a write with a 2 ns word-line, which leaves DOUT at VDD after a write of 1. In an earlier run that followed a 190 ps write, DOUT had not settled when PRE_B fell, the published PRE_B low was 500 ps, and the published-timing bench (below) failed at three corners with DOUT up to 1.01 V as PRE_B rose before a read of 0 that followed a read of 1.

Published-timing bench
~~~~~~~~~~~~~~~~~~~~~~

The sign-off bench ``published`` runs the column on its R+C extraction at exactly the published values of every check, with DOUT loaded with max_capacitance and the word-line of each precharge read and of two of the writes at the largest input transition. Its deck ``benches/published.sp`` is written by ``benches/published_deck.py`` from ``doc/timing/checks.csv`` (``make decks``), and ``tests/test_timing.py`` fails when the committed deck differs from the writer. The sequence is a write of 0 into row 14 and a read of the 1 in row 15, a write of 1 into row 1 and a read of the 0 in row 0, a write of 0 into row 15 and a read of it, a write of 1 into row 0 and a read of it, and three back-to-back pull-up reads of rows 15, 0 and 15 with PRE_B high from before the first of them, so that the second and the third start from lines that the read before left split the other way. The writes into rows 14 and 1 take 40 ps edges and the writes into rows 15 and 0 the largest input transition, so the published write width is run at both. Its post script ``benches/published.py`` first measures every interval of the run from the waveforms (each WL width, PRE_B low, PRE_B to WL, the setups and holds of each write, EQ_B low, EQ_B to WL and DR_B after WL of each pull-up read, and the input transition of the word-line of each precharge read and of the two slow writes, taken as twice its 10 to 50 % time so that an edge that turns before 90 % is measured too) and fails the run unless each is within 1 ps of the published value. It then prints ``errors``, the wrong reads, the precharge reads before which DOUT is above 0.1 VDD as PRE_B rises, and the cells that end other than written. The project row ``published_timing_errors`` holds it to 0 at tt, at each corner where a check is most demanding, and at ss, 1.62 V, 125 C, the slow corner of the Liberty files. ``tests/test_timing.py`` runs the post script on made-up runs at exactly the published values, which pass, and 30 % short of each check in turn, which fail.

The two delays of the table, wl_to_dout and preb_to_dout, are the ones the behavioural models carry, and no sign-off row simulates them again. As a second simulation they were read from the published-timing bench's waveforms (``signoff sim signoff/wiscell.toml published`` at its five corners, commit fa1f87e), whose reads differ from the timing runs in their row, their side state and the accesses around them:

=================  =====================================  ==========  ======================================  ==========
Corner             wl_to_dout, bench read of row 15 (ps)  Table (ps)  preb_to_dout, bench read of row 0 (ps)  Table (ps)
=================  =====================================  ==========  ======================================  ==========
tt, 1.8 V, 27 C    1118.5                                 1121.4      324.9                                   325.3
ss, 1.62 V, -40 C  1708.3                                 1715.3      527.7                                   535.5
=================  =====================================  ==========  ======================================  ==========

They agree within 0.4 % and 1.5 %. The bench's read of row 0 gives a shorter wl_to_dout (1621.3 ps at ss, 1.62 V, -40 C), because row 0 lies next to the sense inverter, and the table takes row 15, the farthest. After the bench's read of row 15 the write of 1 that follows raises WE while PRE_B is still low and drives DOUT high again, so preb_to_dout is read after the read of row 0, which a pull-up read follows.

Liberty of the array
~~~~~~~~~~~~~~~~~~~~

``liberty/`` holds a Liberty file of ``wiscell_array8x8`` at each of three corners: ``wiscell_array8x8__tt_1v80_27c.lib`` (tt, 1.8 V, 27 C), ``__ss_1v62_125c.lib`` (ss, 1.62 V, 125 C) and ``__ff_1v98_m40c.lib`` (ff, 1.98 V, -40 C). Each is written by ``python -m wiscell build`` (``wiscell/views/liberty.py``) from the characterisation data in ``liberty/data/CORNER/`` and copied by ``make views``, and its header names its generator and the run of its data. Times are in ns, capacitances in pF and leakage in nW. Delays run from the input's 50 % point to DOUT's 50 % point, and transitions from 10 to 90 %, for inputs and DOUT alike.

The read arcs are tables over the input transition (20, 60, 130, 220, 350 and 500 ps) and DOUT's load (1, 3, 7, 13, 22 and 32 fF, the last being max_capacitance):

=============================  ==================  ======================================================
Arc                            Timing type         Tables
=============================  ==================  ======================================================
WLr to DOUTc, for every r, c   ``rising_edge``     ``cell_rise`` and ``rise_transition``: a read of a 1
PRE_B to DOUTc, for every c    ``falling_edge``    ``cell_fall`` and ``fall_transition``: DOUT's return to 0
=============================  ==================  ======================================================

Each run reads a row of 1s from ``.ic`` while every other row holds 0, the opposite of the bit read and the slowest side state. PRE_B rises 500 ps before WL crosses 50 %, DR_B falls 500 ps after it, and WL stays high for the published read width. PRE_B falls a whole input transition after WL's fall, so that its edge never overlaps WL's. WL's rise and PRE_B's fall both take the table's input transition. A WL arc is measured in the read of its own row. A PRE_B arc follows the read of each of the eight rows, and the table takes the slowest. DOUT must reach 0.9 VDD before WL falls and 0.1 VDD before the run ends, and every cell of the row must start with \|Q - QB\| of at least 0.9 VDD and still hold its 1 at the end, or the run fails.

The files also carry these, from the sources named:

=========================================  =================================================================
Entry                                      From
=========================================  =================================================================
``area``                                   the array's drawing, as in its LEF (1720.885 um\ :sup:`2`)
``capacitance`` of every input and         the charge that a source delivers on each edge of the pin over
bit-line, with ``rise_capacitance`` and    VDD, each pin moving in a window of its own with the precharge off
``fall_capacitance`` on the inputs         and every bit-line held at VDD by a source
``cell_leakage_power``                     the power from VDD at the standby operating point (precharge on,
                                           every other control at rest, the cells a checkerboard)
``max_capacitance`` on DOUT                DOUT's max_capacitance (32 fF)
``max_transition`` on WL and PRE_B         the largest input transition of the tables (500 ps)
``min_pulse_width`` of WL                  WL high, write (``when : "WE"``) and WL high, read (``"!WE"``)
``min_pulse_width_low`` of PRE_B and EQ_B  PRE_B low and EQ_B low
``setup_rising`` to each WL                PRE_B to WL and EQ_B to WL (rise constraints), WE setup (rise)
                                           and DIN setup (both edges, ``when : "WE"``)
``hold_falling`` to each WL                WE hold (fall) and DIN hold (both edges, ``when : "WE"``)
``hold_rising`` to each WL                 DR_B after WL (fall constraint)
=========================================  =================================================================

The timing checks are the published values of the column's timing table (Timing checks of the column) at all three corners, because the views carry the most demanding value over the 21 corners. They were found on the column slice, whose bit-lines carry 16 cells against the array's 8, so they are conservative here. A static timing tool holds every low pulse of EQ_B to EQ_B low. Only a read that no PRE_B low has prepared needs it, and the behavioural models check it there alone. The Liberty has no ``function`` on DOUT, because DOUT follows a stored bit that no pin carries. The arcs time DOUT's rise after WL and its fall after PRE_B, but DOUT is valid only until WL falls (Behavioural model), which a Liberty can't state, so sample DOUT before WL falls.

The read access that the files give, and that the stand-in bench's ngspice runs gave, for WL0 to DOUT0 at a 60 ps input transition, with PRE_B to DOUT3 and the standby leakage (``signoff run signoff/wiscell_views.toml`` on the files of commit 3af26eb, 2026-12-25):

=================  ================  ================  =================  =================  ====================  =============
Corner             Access, 5 fF,     Access, 5 fF,     Access, 32 fF,     Access, 32 fF,     PRE_B to DOUT3,       Leakage (nW)
                   Liberty (ps)      ngspice (ps)      Liberty (ps)       ngspice (ps)       32 fF, Liberty (ps)
=================  ================  ================  =================  =================  ====================  =============
tt, 1.8 V, 27 C    471.6             472.8             849.2              849.2              270.5                 7.99
ss, 1.62 V, 125 C  762.2             764.3             1291.9             1291.9             364.7                 126.85
ff, 1.98 V, -40 C  309.9             310.6             582.5              582.5              213.1                 3.23
=================  ================  ================  =================  =================  ====================  =============

The slowest entry of any table is 1429.3 ps (WL0 to DOUT0 at ss, 1.62 V, 125 C, 500 ps and 32 fF), within the 1.5 ns access of the specification. DOUT7, whose column lies at the array's east edge, is about 3 % faster than the other columns. At tt a word-line carries 15.7 fF, PRE_B 24.1 fF, EQ_B 65.9 fF, DR_B 13.2 fF, WE 96.4 fF, each DIN 10.9 to 11.2 fF and each bit-line 24.3 to 27.0 fF (the lines of the two edge columns the least).

Running make liberty
~~~~~~~~~~~~~~~~~~~~

``make liberty`` runs the bench ``liberty`` of ``signoff/timing.toml`` at the three corners at once (``signoff sim ... --corner tt,ss_1v62_125c,ff_1v98_m40c -j 3``) on the array's C extraction. At each corner ``benches/liberty_tables.py`` writes one deck a row from ``benches/liberty_deck.py``, which reads its row at every point of the grid and at every point between grid points in both indices (the midpoints, 25 of them), each transient from ``.ic`` after an ``alterparam`` and ``reset``. It also writes a deck for the pin capacitances and one for the standby leakage, and runs the ten decks ``LIBERTY_JOBS`` at a time (default 2), one ngspice thread each, writing a line a run to ``liberty.log`` in the corner's run folder. It records the commit that it runs on and drops each run's waveforms once it has measured them. ``python -m wiscell liberty build/signoff/timing.sim.liberty`` then interpolates the grid at every midpoint as a Liberty reader does and fails, writing nothing, when a midpoint's delay or transition differs by more than 5 % and 2 ps, which means that the grid needs a point where the delay bends. Otherwise it writes ``liberty/data/``, and ``make views`` writes the Liberty files and the models. Commit ``liberty/`` and ``verilog/`` afterwards.

The transients take a 5 ps maximum step. DOUT falls in about 36 ps at ff, 1.98 V, -40 C into 1 fF, and in a first run at the read bench's 20 ps step those edges came out up to 10 ps long. Then midpoints at ff missed their interpolation by up to 9.2 % (PRE_B to DOUT7's fall transition at 95 ps and 2 fF, 4.3 ps), because the error changed from point to point. A copy of a row's deck at ff gave 46.3, 36.1 and 35.8 ps for that transition at 60 ps and 1 fF with 20, 5 and 2 ps steps, and every delay and transition of DOUT7 at 5 ps was within 0.7 ps of 2 ps, at 2.3 times the run time of 20 ps.

The runs of commit afb56d9 took 35.0 minutes (2101 s) for the three corners on six cores (``-j 3``, ``LIBERTY_JOBS=2``), 7808 arc measurements a corner, with the machine otherwise idle but for short test runs. At every midpoint the interpolated delay was within 0.63 % and 2.1 ps of ngspice, and the interpolated transition within 2.0 % and 1.4 ps. The largest were PRE_B to DOUT7's delay at ff, 1.98 V, -40 C (425 ps, 5 fF, +0.63 %), WL1 to DOUT0's delay at ss, 1.62 V, 125 C (425 ps, 5 fF, +2.1 ps) and PRE_B to DOUT7's fall transition at ff, 1.98 V, -40 C (285 ps, 2 fF, -2.0 %, -0.8 ps). The first run, at 20 ps, took 12.6 minutes on commit d18ef56.

Liberty stand-in bench
~~~~~~~~~~~~~~~~~~~~~~

signoff's ``arcs`` check would simulate every arc of the Liberty in a transient of its own, replayed through the whole vector sequence. On this array's 72 arcs at tt, on the C extraction with KLU, one deck of 68 transients did not finish within ngspice's 30-minute limit (probe of 2026-12-25), and a corner's 136 runs of 35 to 114 s come to about 83 minutes on two cores, over four hours for the three corners. So ``signoff/wiscell_views.toml`` names the project's bench ``liberty`` for the array with ``bench`` and ``reason``, and that bench stands in for ``arcs`` and ``logic``. The behavioural model is judged by its own tests (Behavioural model). The configuration lists the three Liberty files, the array with its layout, LEF and Verilog model, and ``parasitics = "c"``. signoff's ``liberty`` check reads the files with OpenSTA and Yosys and compares their pins, area and conditions with the layout, the LEF and the Verilog model, and each ``specify`` delay and check with the tables' range. ``make check`` and CI run the configuration after ``signoff/wiscell.toml``, and fail when it fails.

At each corner the bench's deck ``benches/liberty.sp`` (written by ``benches/liberty_deck.py``, ``make decks``) reads row 0 and row 7 from ``.ic`` on the array's C extraction at three points: 60 ps and 5 fF (the read bench's load, between two grid loads), 60 ps and 32 fF (a grid point at max_capacitance), and 300 ps and 27 fF (between grid points in both indices). Its post script ``benches/liberty.py`` measures WL0 to DOUT0, WL7 to DOUT7 and PRE_B to DOUT3 as the characterisation does (the PRE_B arc takes the slower of the two reads), interpolates the corner's Liberty at each point, and prints these, which the configuration's rows bind at the three corners:

====================  ===========================================================================  ==============
Figure                What it is                                                                   Row
====================  ===========================================================================  ==============
``difference_share``  the largest difference of a delay or transition from the Liberty's, as a     at most 1
                      share of the larger of 5 % and 2 ps
``difference_pct``    the largest difference in percent                                            none
``difference_ps``     the largest difference in ps                                                 none
``sense_errors``      the arcs of the file whose tables do not fit their pin (a WL arc must hold   0
                      ``cell_rise`` and ``rise_transition`` and no other, a PRE_B arc
                      ``cell_fall`` and ``fall_transition``), and each table compared whose edge
                      differs from DOUT's edge in the run
``arcs``              the WL and PRE_B arcs to each DOUT present in the file                       exactly 72
====================  ===========================================================================  ==============

The fault ``liberty_rise_fall_swapped`` (``tests/faults/liberty_rise_fall_swapped.patch``) labels every table of the writer with the opposite edge, and ``make views`` writes the Liberty files again. signoff's own checks pass such files, because each arc has one output edge and no vector shows the other. The bench's ``sense_errors`` row must fail.

In ``signoff run signoff/wiscell_views.toml`` on the files of commit 3af26eb (2026-12-25, two cores, 127 s) the largest difference was 0.52 % and 2.1 ps (WL0 to DOUT0's delay at 60 ps and 5 fF at ss, 1.62 V, 125 C, 0.27 %), or 0.104, 0.094 and 0.079 of the bound at tt, ss, 1.62 V, 125 C and ff, 1.98 V, -40 C. Every sense was right and all 72 arcs were present at each corner. The bench's three runs took 28 to 38 s each, the views configuration's checks other than the bench and the fault under 5 s, and the fault's three runs 62 s. The fault gave 306 sense errors at each corner, 288 from the file (each arc lacks its two tables and holds two of the other edge) and 18 from the tables that the runs compared. A Liberty written from the first run at a 20 ps step, with the bench at 5 ps, failed the difference row at tt and at ff, 1.98 V, -40 C (1.29 and 2.21 of the bound, from PRE_B to DOUT3's fall transition at 5 fF, 6.5 % and 11.1 % long), which is how the step was found.

Checks of the Liberty's figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_liberty_views.py`` runs the arc measure on a made-up read against a hand calculation, the gather on made-up runs (a midpoint 4 % off passes and 6 % off fails, and then no corner is written), the writer on made-up data (72 arcs with the right senses, the grid values, the checks and max_capacitance), the fault's patch on a copy of the writer, and the bench's comparison on made-up Liberty files and runs (tables 4 % off pass and 6 % off fail, a swapped table and a missing arc fail, and so does a missing or garbled file). ``tests/test_liberty_tools.py`` has OpenSTA compute the delay and transition of the three arcs at a point between grid loads and at one between grid points, with ``report_dcalc``, in each committed Liberty file, and they equal the bench's own interpolation within 0.01 ps. It also links the array into a top level with Yosys from the tt file.

Two figures of the files are compared with a hand calculation at tt, because no bench simulates them again. A word-line carries the wiring that the extraction gives it (8.93 fF on WL0, ``python -m wiscell wiring build/extracted/wiscell_array8x8.spice wiscell_array8x8 WL0``) and the gates of 16 access devices of 0.42 x 0.18 um. At the kit's oxide thickness of 4.148 nm (8.32 fF/um\ :sup:`2`) each gate is at most 0.63 fF, so the word-line is at most 19.0 fF. The characterisation measured 15.7 fF, less because a gate whose device is off, or whose source and drain sit at the lines' levels, carries less than its oxide capacitance. The standby leakage of the column slice is 0.9838 nA at tt (the standby_leakage row, CI run of commit b45e9b9), so the array's 64 cells, four times the slice's 16, draw about 3.94 nA, or 7.08 nW at 1.8 V. The Liberty gives 7.99 nW, and the rest comes from the array's eight columns of periphery against the slice's one.

Behavioural model
~~~~~~~~~~~~~~~~~

``python -m wiscell build`` writes a behavioural Verilog model of ``wiscell_column16`` and of ``wiscell_array8x8`` into ``build/verilog/``, and ``make views`` copies them into ``verilog/``. The generator (``wiscell/views/verilog.py``) takes the ports in the order of the cell's subcircuit and their directions from its layout pins, and the timing values from the timing table ``doc/timing/checks.csv``. Each value is the published one, the most demanding corner's value rounded up to 10 ps (see Timing checks of the column), in ns under ```timescale 1ns/1ps``. The build fails, and writes nothing, when the table is missing or garbled or lacks a value at one of the 21 corners. The array's model carries the column's timing checks, which are conservative for the array's bit-lines of 8 cells. Its path delays are the array's own. Each ``specify`` path from a WL or PRE_B to a DOUT takes the largest entry of that arc's delay table over the three Liberty files (in practice ss, 1.62 V, 125 C at 500 ps and 32 fF), and the model shows DOUT after the largest of them, rounded up to 1 ps (``WL_TO_DOUT`` and ``PREB_TO_DOUT``). The build fails, and writes nothing, when the Liberty's data in ``liberty/data/`` is missing or garbled.

The memory starts at X. A write stores DIN into the row as its WL falls, when PRE_B and WE are high and one WL is high. DOUT is valid only until WL falls, because after that it rests on a bit-line that nothing drives (design review table, row 18):

==============  ==================================================================================================
DOUT            When
==============  ==================================================================================================
stored bit      from wl_to_dout after WL rises in a read, until WL falls
0               from preb_to_dout after PRE_B falls, while PRE_B stays low
X               at all other times, such as in a write, before the access delay and between WL falling and the 0
==============  ==================================================================================================

The model puts X into the cells and onto DOUT in these cases, and prints a line that names the cause, the time and the row:

=============================================================  =======================================================
Cause                                                          X goes into
=============================================================  =======================================================
PRE_B low for less than preb_low                               the next row accessed, and DOUT
a read that no PRE_B low or EQ_B low has prepared (below)       the row read, and DOUT
any other timing check of the table broken                     the row accessed, and DOUT until the next access
PRE_B, EQ_B or DR_B (in a read) low as WL rises                the row accessed, and DOUT
PRE_B, EQ_B or WE changing, or DIN in a write, while WL high   the row accessed (for DIN its column only), and DOUT
two word-lines high, or a word-line at X                       every row whose word-line is high, and DOUT
VDD not 1 or VSS not 0                                         every cell, and DOUT
=============================================================  =======================================================

The model takes the bit-lines as precharged at the start, so the PRE_B low that begins at time 0 is not timed and prepares the first read. A read, precharge or pull-up, is lost unless a PRE_B low of at least preb_low or an EQ_B low of at least eq_low has ended since the last access, because a read from lines that the last read left split the other way can write that split into the cell (Timing checks of the column, EQ_B low). A write needs neither. The DR_B check applies to reads only, and the DIN checks to writes only.

The ``specify`` block carries the path delays from WL rising and from PRE_B falling to DOUT, and each check of the table as ``$width``, ``$setup``, ``$hold`` and ``$nochange`` but eq_low, which the model's own check takes at each read, with ``&&& WE`` or ``&&& ~WE`` where a check applies to a write or a read only. Each check changes a notifier, and the model then loses the same data as its own check does. In a write, keep WE high until WL has fallen, because the checks take WE at both WL edges as the sign of a write. A simulator that runs timing checks runs both the ``specify`` checks and the model's own. Icarus Verilog warns "Timing checks are not supported" and ignores the ``specify`` checks, so the model's own checks are the ones that it runs. With ``-gspecify`` it applies the path delays too. The model already holds DOUT back until each path delay has passed, so DOUT changes at the same times with ``-gspecify`` as without it, and an SDF file that lengthens a path moves DOUT only under ``-gspecify``.

You compile a bench against a model and run it as follows:

.. code-block:: sh

   iverilog -o bench.vvp bench.v build/verilog/wiscell_array8x8.v
   vvp -n bench.vvp

Add ``-gspecify`` to the first line to apply the path delays, and call ``$sdf_annotate`` in the bench to annotate them.

``tests/test_verilog.py`` generates both models from a made-up table in ``tests/cases/timing/`` and simulates them with Icarus Verilog. It replays the pattern bench's 48 cycles through the array model at the bench's edges and reads every one of the 192 bits right at the bench's sample times. It runs each check of the table on the column model 2 ps past its limit, which loses the row, and 2 ps inside, which keeps it. It also covers the illegal operations of the table above, the DOUT window, the notifiers, and the DOUT times with and without ``-gspecify``. The replay runs on the committed models of ``verilog/``, which a test holds equal to the models written from ``doc/timing/checks.csv``, so it shows that the pattern bench's cycle keeps every published check: the model reports no broken check and every cell holds its bit where the pattern bench checks the cells.

Schematic symbols
~~~~~~~~~~~~~~~~~

``make`` also writes an xschem symbol for each cell that ``signoff/wiscell.toml`` lists, to ``build/xschem/CELL.sym``. The symbols are committed in ``xschem/``, and sign-off's ``rebuilt`` check and ``tests/test_xschem.py`` compare them with a fresh build. They are written from the cell's subcircuit and layout pins by ``wiscell/views/xschem.py``, so don't edit them. After you change a cell's ports or pins, run ``make views`` and commit ``xschem/``. The list of cells is ``LISTED`` in ``wiscell/cells.py``, and a test keeps it equal to the configuration.

To use the symbols, add the repository's ``xschem/`` folder to ``XSCHEM_LIBRARY_PATH`` in your ``xschemrc`` (``append XSCHEM_LIBRARY_PATH :/path/to/wiscell/xschem``). Then insert a symbol such as ``wiscell_column16.sym`` with Insert symbol and wire it as usual. An instance netlists as ``x1 NET ... wiscell_column16``, with its nets in the subcircuit's port order. The symbol has no schematic below it (``spice_primitive=true``), so the netlist doesn't define the subcircuit. Include ``build/spice/CELL.spice`` and the netlists of the cells that it instantiates in a code block.

=====================================================  ================================================
Pins                                                   Side of the symbol
=====================================================  ================================================
inputs (WL, PRE_B, EQ_B, DR_B, WE, DIN, NG, PG)        left
outputs (DOUT)                                         right, at the top
inout signals (BL, BLB, and ND, NS, PD, PS)            right, below the outputs after one free pitch
POWER (VDD)                                            top
GROUND (VSS)                                           bottom
=====================================================  ================================================

The inout signals sit on the right, where xschem's own Make symbol puts them, so the bit-lines of a column or array come out beside DOUT, ready for a probe or a load. On each side the pins follow the port order, 20 units apart, and every pin and the cell are named on the symbol.

``xschem/wiscell_column16_tb.sch`` is a testbench of the column. It drives each port from a source, puts 5 fF on DOUT, and does a precharge read of a 1 that ``.ic`` stores in row 15, with the other rows holding 0, at tt and 1.8 V. The read follows the timing of the read bench (Timing of the column). Its code block loads the kit's models with ``.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt``, and ngspice expands ``PDK_ROOT`` from the environment. The code block also includes ``build/spice/wiscell_column16.spice`` and the netlists of its five cells. Those paths are relative to the folder in which ngspice starts, so start ngspice in the folder that holds ``build/``, normally the repository's root after ``make``:

.. code-block:: sh

   make
   mkdir -p build/xschem_tb
   xschem -q -n -s -x --tcl 'set XSCHEM_LIBRARY_PATH xschem:${XSCHEM_SHAREDIR}/xschem_library/devices' \
       -o build/xschem_tb xschem/wiscell_column16_tb.sch
   ngspice -b build/xschem_tb/wiscell_column16_tb.spice

ngspice prints ``dout_before`` (DOUT just before WL15 rises), ``dout_sample`` (50 ps before WL15 falls, which must be at least 0.9 VDD for a 1), ``vdd_sample``, and ``q15_end`` and ``qb15_end`` (the cell after the read). ``tests/test_xschem.py`` runs the same steps in a temporary folder.

Sign-off time
-------------

CI runs the whole sign-off on two cores and must end within 60 minutes, and most of that time goes to the benches. Three changes keep the benches short without moving a figure beyond the tolerance stated below: ngspice's KLU solver in the decks of the extracted column, periphery and array, a 20 ps maximum step in the column's transients, and a sense sweep in the periphery bench that takes 2 mV steps only near the crossing. The Run-time budget gives the minutes of CI and of each bench.

Solver
~~~~~~

The read, pullup, energy, periphery and pattern decks hold ``.option klu``, with a line that says why. The leakage, snm, write, retention and ncurve decks leave it out and say why in their first lines. Each run in the table below is one sign-off run folder of the 21-corner runs at the end of this section, run again with ``ngspice -b`` under sign-off's start-up file, once as written and once with the ``.option klu`` line removed (or added), the two side by side on two cores while other runs used the other cores. In each pair every figure that the deck and its post script printed was equal, and so was the whole of the post script's output.

=========  ===========  ============  ======================  ======================
Bench      tt without   tt with KLU   ss, 1.62 V, 125 C       ss, 1.62 V, 125 C
           KLU (s)      (s)           without KLU (s)         with KLU (s)
=========  ===========  ============  ======================  ======================
read       31.0         12.0          35.8                    10.9
pullup     15.0         5.7           15.4                    4.9
energy     27.6         10.2          26.9                    9.3
periphery  26.9         21.5          9.1                     7.2
pattern    144.9        103.2         155.9                   109.0
leakage    3.2, 2.8     3.1, 2.7      2.4, 3.2                3.1, 2.7
=========  ===========  ============  ======================  ======================

The periphery bench at ss, 1.62 V, -40 C, its longest run, took 51.2 s without KLU and 40.0 s with it. The leakage bench solves six operating points, and most of its run is the loading of the models, so KLU gained nothing that two repeats could tell from the spread. On the extracted bitcell (the run folders of the CI run of commit 9d11c6e), KLU slowed the snm bench (12.0 s against 14.2 s at tt, 9.9 s against 12.3 s at ss, 1.62 V, 125 C) and the write bench (0.52 s against 0.81 s at tt), and gained nothing on the retention bench (3.8 s against 3.6 s at tt, 4.0 s against 4.1 s at ss, 1.62 V, 125 C). The figures were equal there too. The ncurve bench sweeps one bitcell, and nearly all of its run is the loading of the models. Its run folders at tt and at ss, 1.62 V, 125 C of ``signoff sim signoff/wiscell.toml ncurve --samples 0`` on commit 53b38e9 (2026-12-25), each run three times in turn on one core, took 0.32 to 0.37 s and 0.27 to 0.37 s as written, against 0.34 to 0.44 s and 0.28 to 0.41 s with KLU, with the same four figures, so its deck has no KLU line either.

Time step of the column
~~~~~~~~~~~~~~~~~~~~~~~

The read, pullup and energy benches run with a 20 ps maximum step. A step is used only where every figure that the bench prints stays within 1 % of a run at 2 ps, or within 1 ps or 1 mV, at each of the 21 corners. Each bench ran at 2, 10, 20 and 25 ps, with ``signoff sim signoff/wiscell.toml BENCH -j 2 --samples 0 --corner`` and the 21 corners ``--at max_step=STEP``, on a clean clone of commit 53b38e9 (2026-12-25), whose read, pullup and energy decks differ from those of commit 9ccd98a in a comment line only. ``python3 -m wiscell steps BENCH FINE TRIAL`` of commit 4578db5 compared what each run printed with the 2 ps run. The table gives the largest difference of each figure from the 2 ps run over the 21 corners, with its corner. Before commit 4578db5 the command printed, under that name, the difference nearest its allowance, and the table then gave that in fifteen of its entries. Two of them, ``pullup_ratio`` at 10 and 20 ps, are ties at the printed precision that now name another corner.

===================  ==============================  ==============================  ==============================
Figure               10 ps                           20 ps                           25 ps
===================  ==============================  ==============================  ==============================
``access_ns``        -0.5 ps (sf, 1.62 V, -40 C)     -1.4 ps (fs, 1.62 V, -40 C)     -2.4 ps (fs, 1.62 V, -40 C)
``swing_margin_mv``  -0.28 mV (fs, 1.62 V, -40 C)    -0.70 mV (fs, 1.62 V, -40 C)    -0.53 mV (fs, 1.98 V, -40 C)
``threshold_mv``     0                               0                               0
``errors``           0                               0                               0
``eq_gap_mv``        -0.27 mV (ss, 1.62 V, -40 C)    +0.83 mV (ff, 1.98 V, -40 C)    +0.93 mV (sf, 1.98 V, -40 C)
``split_mv``         +0.84 mV (fs, 1.98 V, 125 C)    +2.09 mV (fs, 1.98 V, 125 C)    +2.28 mV (fs, 1.62 V, 125 C)
``read_fj``          -0.20 fJ (ss, 1.98 V, -40 C)    -0.40 fJ (fs, 1.98 V, 125 C)    -0.60 fJ (sf, 1.98 V, -40 C)
``pullup_fj``        -0.28 fJ (sf, 1.98 V, -40 C)    -0.79 fJ (ff, 1.98 V, 125 C)    -1.25 fJ (tt, 1.98 V, -40 C)
``pullup_ratio``     -0.0005 (sf, 1.98 V, -40 C)     -0.0019 (ff, 1.98 V, -40 C)     -0.0038 (ff, 1.98 V, -40 C)
===================  ==============================  ==============================  ==============================

Every step met the rule, and the difference nearest its allowance was the pull-up gap's at 20 and 25 ps (83 % and 93 % of 1 mV). The 21 corners took 362, 115, 100 and 85 s for the read bench at 2, 10, 20 and 25 ps, 181, 48, 33 and 31 s for the pullup bench, and 343, 109, 64 and 51 s for the energy bench, each with ``-j 2`` under ``taskset -c 2,3`` while other runs used four other cores. In the earlier runs on the decks of commit 9ccd98a, while other runs used the other cores, the same runs took 546, 168, 126 and 129 s, 288, 81, 49 and 39 s, and 490, 124, 90 and 80 s. A 25 ps step saves about a tenth of the read bench's time, because its sense sweeps and the loading of the models take a fixed part of each run, and at 25 ps the pull-up gap moves by 0.93 mV of its 1 mV allowance, so all three benches use 20 ps. The pull-up gap moves by 0.83 mV at 20 ps, close to its allowance. After you change the column, run the comparison again, and go back to 10 ps if a figure leaves its allowance. ``make characterise`` still runs these benches at 2 ps.

Sense sweep of the periphery bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The periphery bench finds the lone sense inverter's threshold in a DC sweep, and each point of that sweep solves the whole bench. Sign-off starts ngspice in its HSPICE compatibility mode (``set ngbehavior=hsa``), and in that mode the bit-lines of the idle columns, which only off devices hold, need gmin stepping at every point. The sweep of 901 points of 2 mV therefore took most of the run. In the CI run of commit 9d11c6e the bench took 200 s at tt, nearly all of it in the sweep, and 363 s at ss, 1.62 V, -40 C. A copy of its tt deck that ran only the sweep took 210 s on one core, and 0.3 s when the deck held the lone inverter alone. The bench now sweeps in 20 mV steps, and then in 2 mV steps within 20 mV of the crossing, on the same 2 mV grid as before (the window starts at a multiple of 2 mV). The threshold lies within one 20 mV step of the coarse crossing, so the window always holds it. Every figure of the bench was equal at all 21 corners before and after the change (table below). Commit ff7e95a widens the fine window by 4 mV, so that it holds a whole coarse step on either side of the crossing whatever the rounding to the grid, and the bench again gave the same figures at the 21 corners (163 s on two cores).

Other time
~~~~~~~~~~

- The post scripts took at most 1.4 s a run and at most 40 s in all over the 196 runs of the CI run of commit 9d11c6e, against about 4000 s of simulation. These times run from the post script's command file to its log, so they include any wait for a free core.
- Sign-off orders its runs by the rows of the specification, and the project's rows come last. In the CI run of commit 9d11c6e the spec check's wall time was within 25 s of half its runs' summed time, so the order left about 1.2 % of the two cores' time idle (at most 50 core-seconds of about 4050). No run is made twice, because the rows that share a bench and a corner share its run.
- The read bench's sense sweep takes 0.5 mV steps within 20 mV of the coarse crossing. A copy of its tt deck from the CI run of commit 9d11c6e that ran only the two sweeps took 6.9 s with KLU (18.2 s without), the loading of the models included, and a window of 5 mV would save about 1.7 s a run. The coarse crossing is only known to within its 20 mV step, so the window was kept.

Each bench at the 21 corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench ran at the 21 corners with ``signoff sim signoff/wiscell.toml BENCH -j 2 --samples 0 --corner`` and the 21 corners, before on a clean clone of commit 5499725 and after on one of commit 9ccd98a (the periphery bench with its deck of commit c941884), on 2026-12-25. Each run had two cores of its own (``taskset``), and four such runs shared the machine's eight cores. The time is the run's wall time, and the core time is the sum of its ngspice runs and post scripts.

=========  ===================  ===================  =====================================================
Bench      Before, s (core      After, s (core       Figures after
           minutes)             minutes)
=========  ===================  ===================  =====================================================
read       601 (19.3)           142 (4.5)            within the rule of Time step of the column, the access
                                                     at most 1.0 ps and the swing margin 0.42 mV from before
pullup     254 (8.0)            49 (1.5)             within the rule, the gap at most 0.62 mV from before
energy     400 (12.8)           94 (2.9)             within the rule, at most 0.57 fJ from before
leakage    29 (0.8)             31 (0.9)             equal
periphery  1803 (58.4)          201 (6.5)            equal (it also prints the coarse crossing now)
pattern    1458 (47.4)          1098 (35.0)          equal
snm        102 (3.3)            108 (3.5)            equal
retention  35 (1.1)             37 (1.1)             equal
write      8 (0.2)              9 (0.2)              equal
=========  ===================  ===================  =====================================================

Sign-off runs fewer corners of some of these benches (the periphery bench at four, the energy and leakage benches at tt, the pattern bench at five), and it runs the snm and retention benches on 40 mismatch samples too. The differences of the read, pullup and energy figures from before were read again with ``python3 -m wiscell steps`` of commit 4578db5, from runs of these benches at the 21 corners on clean clones of commits 5499725 and 53b38e9 (2026-12-25), whose decks equal those of the two runs in the table but for comment lines. The largest moves were 1.0 ps of access (fs, 1.62 V, -40 C), 0.42 mV of swing margin (fs, 1.62 V, -40 C), 0.62 mV of pull-up gap (ff, 1.98 V, -40 C) and 0.57 fJ of energy (``pullup_fj`` at ff, 1.98 V, 125 C).

Rows of the sign-off
~~~~~~~~~~~~~~~~~~~~

The two CI runs of the Run-time budget, on clean clones of commits 5499725 (before) and c941884 (after), gave the same figure for every row of the specification and of the project at every corner and sample, except these five, each within the rule of Time step of the column. Every row was met in both.

=====================  ====================================  ====================================  ====================================
Row                    Worst before                          Worst after                           Largest change at one corner
=====================  ====================================  ====================================  ====================================
read_access            0.9044 ns (ss, 1.62 V, 125 C)         0.9038 ns (ss, 1.62 V, 125 C)         -1.0 ps (fs, 1.62 V, -40 C)
swing_margin           600.99 mV (sf, 1.62 V, -40 C)         600.74 mV (sf, 1.62 V, -40 C)         -0.42 mV (fs, 1.62 V, -40 C)
read_energy            154.75 fJ (tt)                        154.59 fJ (tt)                        -0.16 fJ (tt)
pullup_read_gap        97.04 mV (ss, 1.62 V, -40 C)          97.06 mV (ss, 1.62 V, -40 C)          +0.62 mV (ff, 1.98 V, -40 C)
pullup_energy_ratio    0.9815 (tt, stretch, missed)          0.9803 (tt, stretch, missed)          -0.0012 (tt)
=====================  ====================================  ====================================  ====================================
