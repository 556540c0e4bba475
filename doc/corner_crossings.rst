Corner crossings
================

The specification's 21 corners pair slow transistors with high RC and fast transistors with low RC, and give sf and fs the nominal RC. Its ranges also allow the crossings: slow transistors with low RC, fast transistors with high RC, and sf and fs with high RC. This study runs the column's read and pull-up benches at those crossings, and the bitcell's snm bench at slow and cold and at fast and hot at low supply. It is not part of CI; ``make crossings`` runs it (``signoff/crossings.toml``).

What RC means here
------------------

In sign-off a corner's ``res`` and ``cap`` choose the kit's resistor and capacitor model files (``res_high__cap_high.spice`` and the like). Those set the parameters of the kit's resistor and capacitor devices, which this design does not use. The wiring that Magic extracts from the slice enters the netlist as plain resistors and capacitors with fixed values, the same at every corner: the netlists of the read bench in the ``signoff run -j 2`` of commit ebf1534 at tt and at ss, 1.62 V, 125 C hold the same 2572 wiring elements with the same values (for instance ``Rw0`` is 56.1036 ohm in both). A corner's RC therefore moves nothing in the column's figures, and the crossings would only repeat the 21 corners.

So the study bounds the wiring's spread by scaling the extraction. ``python -m wiscell.parasitics`` (``wiscell/parasitics.py``, with its tests in ``tests/test_parasitics.py``) writes a copy of the slice's R+C netlist with every wiring resistor and every wiring capacitor multiplied by one factor each, and ``signoff/crossings.toml`` gives that copy to sign-off as the slice's extraction (``extracted``). The factors come from the kit's model files:

- high RC: resistors x 2.63, the largest ratio of high to typical among the wiring and contact parameters of ``res_high__cap_high.spice`` against ``res_typical__cap_typical.spice`` (``rcvia``, 11.85 against 4.5; ``rcl1`` gives 2.0, and the sheets ``rl1`` and ``rm1`` 1.15 and 1.11), and capacitors x 1.2;
- low RC: resistors x 0.42, the smallest such ratio in ``res_low__cap_low.spice`` (``rcl1``, 3.91 against 9.3), and capacitors x 0.8.

Every resistor takes a contact's ratio, which is far from the sheets', so these are bounds and not a model of the kit's spread. The kit's files give no capacitance for wiring; they change the drawn width of each layer by up to 25 nm (``tol_m1`` and the like), which is 15 to 18 % of a 0.14 to 0.17 um wire, and the fringe part of a wire's capacitance moves less, so 20 % bounds it. A check of the copies: the run folders of the high-RC runs hold ``Rw0`` at 147.552 ohm (56.1036 x 2.63) and ``Cw0`` at 1.10842 fF (0.923682 x 1.2).

Runs
----

``make crossings JOBS=2`` on 2026-12-24 (``taskset -c 0,1``, 9.8 minutes) ran ``signoff sim`` of the read and pull-up benches at the 12 high-RC corners and the 4 low-RC corners, and of the snm bench at two corners. It ran on commit 52a2b16 with the files that this document was committed with (``signoff/crossings.toml``, ``wiscell/parasitics.py`` and the ``crossings`` target of the Makefile). The slice of that commit is the one before the layout at the pitch, 8.49 um wide, whose layout is that of commit ebf1534. The study has not been run on the slice at the bitcell pitch.

Read and pull-up benches
------------------------

Each crossing stands beside the corner of the specification with the same transistors, supply and temperature. That corner's figures are from the ``signoff run -j 2`` of commit ebf1534, 2026-12-24, on the same layout.

=========================  ==========  ==========  ===========  ===========  ==========  ==========  ===========
Transistors, supply,       Access      Access      Swing        Swing        EQ gap      EQ gap      Split
temperature                crossing    corner      crossing     corner       crossing    corner      crossing
                           (ns)        (ns)        (mV)         (mV)         (mV)        (mV)        (mV)
=========================  ==========  ==========  ===========  ===========  ==========  ==========  ===========
ss, 1.62 V, -40 C, low RC  0.7420      0.8395      696.59       695.14       100.08      109.44      508.41
ss, 1.62 V, 125 C, low RC  0.7874      0.8816      709.11       704.62       3.47        3.96        443.12
ss, 1.98 V, -40 C, low RC  0.4905      0.5571      815.77       814.21       1.45        1.67        828.78
ss, 1.98 V, 125 C, low RC  0.5770      0.6494      793.49       791.09       0.99        1.59        688.68
ff, 1.62 V, -40 C, high    0.6209      0.5072      699.81       701.94       13.17       13.92       545.85
ff, 1.62 V, 125 C, high    0.6356      0.5333      707.09       709.86       4.35        1.63        488.00
ff, 1.98 V, -40 C, high    0.4555      0.3668      783.79       786.24       3.13        1.48        817.02
ff, 1.98 V, 125 C, high    0.5113      0.4211      777.52       780.17       5.89        1.96        722.78
sf, 1.62 V, -40 C, high    0.8304      0.6833      598.74       601.06       5.36        3.19        535.18
sf, 1.62 V, 125 C, high    0.7912      0.6682      622.82       626.41       3.17        1.39        475.63
sf, 1.98 V, -40 C, high    0.5717      0.4653      712.30       714.89       2.51        1.67        812.05
sf, 1.98 V, 125 C, high    0.6136      0.5121      704.65       707.88       4.49        1.59        709.10
fs, 1.62 V, -40 C, high    0.7997      0.6676      789.37       791.86       91.30       84.60       370.69
fs, 1.62 V, 125 C, high    0.8442      0.7236      774.89       785.15       4.58        2.22        345.62
fs, 1.98 V, -40 C, high    0.5552      0.4567      878.89       881.21       3.24        1.52        663.84
fs, 1.98 V, 125 C, high    0.6458      0.5453      855.95       860.36       5.81        2.00        546.96
=========================  ==========  ==========  ===========  ===========  ==========  ==========  ===========

- Every crossing met read_access and swing_margin. The slowest read is 0.8442 ns (fs, 1.62 V, 125 C, high RC), 17 % slower than at its corner and still under the 0.8816 ns of ss, 1.62 V, 125 C, so the worst access of the 21 corners stays the worst. The least swing margin is 598.74 mV (sf, 1.62 V, -40 C, high RC), 2.32 mV under its corner's.
- Every crossing read no error in the pull-up bench, and the widest gap, 100.08 mV (ss, 1.62 V, -40 C, low RC), is under the 109.44 mV of the corner. With the wiring at its high bound the cell's split by DR_B's fall (split plus gap) drops to 350.20 mV at fs, 1.62 V, 125 C, high RC, against 390.40 mV over the 21 corners in the run of commit ebf1534 (386.44 mV split plus 3.96 mV gap at ss, 1.62 V, 125 C). The 150 mV gap limit is therefore 43 % of the least split here, against 38 % at the corners (user guide, The pull-up gap limit, gives the limit's reason).
- With the high-RC wiring the access grows by 0.09 to 0.15 ns (ff, sf and fs), and with the low-RC wiring it shrinks by 0.07 to 0.10 ns (ss).

Nothing stopped working and no row was missed, so nothing was mended and no case was added to the project's configuration.

snm bench
---------

========================================  ==========  ==========  ==============
Corner                                    Read SNM    Hold SNM    Method
                                          (mV)        (mV)        difference (mV)
========================================  ==========  ==========  ==============
slow and cold: ss, 1.62 V, -40 C, low RC  386.55      681.29      1.81
fast and hot: ff, 1.62 V, 125 C, high RC  333.21      598.99      0.20
========================================  ==========  ==========  ==============

These equal the figures of the corners ss, 1.62 V, -40 C and ff, 1.62 V, 125 C in the ``signoff run -j 2`` of commit ebf1534 to the last digit. The snm bench is a DC bench on the bitcell's C extraction, so neither RC nor the wiring scaling enters it, and slow and cold and fast and hot at low supply are corners of the specification already.

What was not run
----------------

- The energy and leakage benches at the crossings: their rows are specified at tt only, where no crossing exists.
- The crossings at sf and fs with low RC, and at ss with high RC or ff with low RC, which are the 21 corners' own pairings or lie inside the bounds above.
- The scaled wiring is one factor for every resistor and one for every capacitor; no run scales one layer against another.
