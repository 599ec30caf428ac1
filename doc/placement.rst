Source array placement
======================

The source transistor of each dac4 cell is split into N equal sub-devices (tiles), with N even. The 15 unit cells u0 to u14, the spare cell and the reference branch ref make 17 cells, so the array holds 17 N source tiles. Code n turns on u0 to u(n-1). The tiles are placed on an inner grid of R x C positions, and positions that no cell needs are filled with dummy tiles. One full ring of dummy tiles surrounds the inner grid, so the whole array is (R + 2) x (C + 2) tiles.

allcal.layout.placement works out which cell goes on each position and writes the result as a placement table, which the array layout reads. Two schemes are provided. The common-centroid scheme is the one to use for the DAC. The row scheme exists as a reference against which the gradient figures of the common-centroid scheme are judged.

Grid
----

Both schemes use the same inner grid for the same N and tile pitch. Every inner grid that holds the 17 N tiles is a candidate when it meets two limits:

- its outer area, (R + 2)(C + 2) times the two pitches, lies within 5 % of the least outer area of any grid that holds the tiles within the aspect limit
- its outer aspect, the long side over the short side in um, is at most 1.5

Among the candidates, the grid whose common-centroid table gives the least worst-direction quadratic INL is taken. Ties go to the smaller area and then to fewer rows.

Common-centroid scheme
----------------------

The inner positions are grouped in pairs that are point-symmetric about the array centre, (r, c) with (R-1-r, C-1-c). Every cell is given N/2 whole pairs, so the centroid of every cell lies exactly on the array centre and a linear gradient cancels in every cell. Fill dummies take whole pairs too. When R x C is odd, the centre position is a fill dummy.

The quadratic gradient is what remains, and the pairs are assigned so that it cancels as far as it can. Along a direction theta the gradient is g = (x cos theta + y sin theta)^2 / h^2, with x and y in um from the array centre and h half the longer side of the inner grid in um. The four directions 0, 45, 90 and 135 degrees are used, because together they fix any quadratic form. The error of a cell is the mean g over its tiles. Both tiles of a pair have the same g, so the assignment works on pairs.

1. The pairs are assigned to the 17 cells by simulated annealing. A move swaps the pairs of two slots, where the fill pairs count as slots. The cost is the variance of the 17 cell errors, summed over the four directions, and the best assignment seen is kept. The run uses random.Random(1) and exactly 40000 moves, with the temperature falling geometrically from 0.3 to 1e-7 times the starting cost, so the table is the same on every run and on every machine.
2. The spare and ref are the two cells whose removal leaves the 15 units best matched. For each pair of candidates, the score is the largest absolute deviation of a unit from the 15-unit mean plus the absolute sum of the unit deviations from the mean of all 17 cells, taken at the worst direction. The deviations from the 15-unit mean always add to zero, which is why the sum is taken from the 17-cell mean. Of the two cells chosen, the one whose error lies closer to the 17-cell mean becomes ref, because its error shows up as a gain error common to every unit.
3. The 15 units are ordered by an exact dynamic programme over the 2^15 sets of units turned on. The order chosen gives the least largest absolute INL over every code and the four directions.

Row scheme
----------

The inner grid is filled row by row from the bottom left, with the N tiles of u0 first, then u1 and so on to u14, spare and ref. The fill dummies take the first f/2 and the last f/2 positions of that order, where f is the number of fills, so they form point-symmetric pairs too. When f is odd, the centre position is a fill as well.

Gradient INL
------------

gradient_inl(placement, kind) is the figure by which the two schemes are compared. For each direction, it takes the error of each unit in code order u0 to u14, with g = (x cos theta + y sin theta) / h for the linear kind and its square for the quadratic kind. The INL after k units is the sum of their deviations from the mean of the 15 units (end-point line), in units of g. The figure is the largest absolute INL over k and the four directions. The common-centroid table must come out at most half of the row table for both kinds.

Placement table
---------------

plan(n_sub, scheme, pitch_x, pitch_y) returns the placement, and to_csv writes it as a CSV file. The first line is a comment that names the scheme, n_sub and the whole grid, for example::

    # allcal placement, scheme common-centroid, n_sub 4, grid 14 x 8
    row,col,cell,sub
    0,0,dummy,0
    0,1,dummy,1

The header line follows, and then one line for each grid position in row-major order, starting at row 0, column 0.

.. list-table::
   :header-rows: 1
   :widths: 10 60

   * - Column
     - Contents
   * - row
     - grid row, 0 at the bottom, counting the dummy ring
   * - col
     - grid column, 0 at the left, counting the dummy ring
   * - cell
     - u0 to u14, spare, ref or dummy
   * - sub
     - sub-device index within the cell, 0 to N-1 in row-major order of its tiles. Dummies are numbered 0 onward in row-major order.

Tile (row, col) has its centre at ((col + 0.5) pitch_x, (row + 0.5) pitch_y), with the origin at the lower-left corner of tile (0, 0).

read_csv(path, pitch_x, pitch_y) reads a table back and refuses it with one line that names the file when a line does not parse, a grid position is missing or given twice, a cell does not have exactly N tiles with sub indices 0 to N-1, or the dummy ring is not complete on all four sides. plan refuses an odd, zero or negative n_sub, an n_sub above 64, a pitch that is not a positive number and an unknown scheme.

Results
-------

The figures below are for the dac4 tile pitch of 9.61 x 7.37 um. They were printed by::

    python3 -m pytest -q -s tests/test_placement.py -k "n4_figures or halves"

on the tree of commit eee925b. At N = 4 there are four candidate grids. The 12 x 6 grid is chosen, although the 10 x 7 grid is 3.6 % smaller.

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 24

   * - Inner grid
     - Outer area (um2)
     - Aspect
     - Quadratic INL, common-centroid
   * - 12 x 6
     - 7932
     - 1.342
     - 0.0926
   * - 8 x 9
     - 7791
     - 1.434
     - 0.1086
   * - 10 x 7
     - 7649
     - 1.023
     - 0.1253
   * - 9 x 8
     - 7791
     - 1.185
     - 0.1337

The chosen grid and the worst-direction INL of both schemes at each N are given in the next table. The linear INL of the common-centroid scheme is zero to rounding (about 1e-16) at every N.

.. list-table::
   :header-rows: 1
   :widths: 6 12 8 18 14 14

   * - N
     - Inner grid
     - Fills
     - Quadratic INL, common-centroid
     - Quadratic INL, row
     - Linear INL, row
   * - 2
     - 9 x 4
     - 2
     - 0.3262
     - 1.179
     - 3.111
   * - 4
     - 12 x 6
     - 4
     - 0.0926
     - 1.204
     - 3.139
   * - 6
     - 10 x 11
     - 8
     - 0.0446
     - 0.549
     - 2.141
   * - 8
     - 17 x 8
     - 0
     - 0.0249
     - 1.319
     - 3.294

plan(4, "common-centroid", 9.61, 7.37) takes about 2 s on one core. The result of the grid study is cached for the rest of the process, so the row table for the same N and pitch comes at no extra cost.

Placement check from the layout
-------------------------------

The figures above come from the table. ``allcal check placement`` scores the drawn arrays instead, so that a layout that strays from its table is judged as drawn. Run it after ``make array`` (``make placement`` does the same)::

    allcal check placement --build build/dac4 --unit build/unit/unit.json

It reads the cell dac4_array from dac4.gds and the cell dac4_array_row from dac4_array_row.gds in the build folder (``--layout`` and ``--row-layout`` name other files), extracts every pfet with klayout.db and gives each one to its cell by the drain bus that it sits on, as the array read-back does. Dummies, whose three terminals are all on VDD, are left out. The check stops when a pfet sits on no known drain bus, when a cell has no sub-device, or when the cells do not all have the same number of sub-devices. It never calls ``signoff``.

The position of a sub-device is its gate centre. The array centre is the middle of the box of all gate centres, dummies included, and the tile pitch is the step between gate centres along each axis. A cell's centroid is the mean of its gate centres.

A threshold shift dVT, which raises the magnitude of VT, lowers the current of a sub-device by gm/Id times dVT. gm/Id is that of the sized source in the unit file, at tt and -40 C unless you give ``--corner`` (9.19 /V for the dac4 unit). A cell carries the mean current of its sub-devices, code k turns on u0 to u(k-1) as the table orders them, and the INL is the end-point INL of the static bench (the dac4 benches page). Along a direction theta, with u the distance in um from a point along that direction, the two kinds of gradient are:

.. list-table::
   :header-rows: 1
   :widths: 12 24 44

   * - Kind
     - dVT
     - Set of gradients
   * - linear
     - s u / 100 um
     - 12 directions, 0 to 165 degrees in steps of 15, about the array centre
   * - quadratic
     - q (u / 100 um)^2
     - the same 12 directions about 9 points: the array centre, and the corners and edge middles of the box of source gate centres

s is ``--linear`` and q is ``--quadratic``, both 1 mV by default. For each layout and each kind, the check reports the largest INL over the set and the gradient that gives it. The INL scales with s and q, so the ratios do not depend on them.

The check fails when any cell's centroid in the common-centroid layout lies more than a tenth of the tile pitch from the array centre along either axis, or when the common-centroid INL is more than half of the row-order INL for either kind. A row-order INL of zero, or an INL or centroid that is not a number, also fails, because it cannot be judged. The command prints one table of the cells (devices and centroid offset in um and in pitches, for both layouts), the INL of both layouts under each kind with their ratio, and a last line ``check placement: PASS`` or ``check placement: FAIL:`` with the reasons. It exits 1 on a failure. A missing layout, a file that is not GDS, a layout with no source devices, a unit file without gm/Id and a gradient that is not a positive number stop it with one line and exit 2.

Figures from the layout
~~~~~~~~~~~~~~~~~~~~~~~

The layout figures below were printed by ``make placement`` after ``make array`` (the worst of each set), and by ``python3 -m pytest -q -s tests/test_placement_check.py -k table`` (about the centre), on the tree of commit 31a0c3e, with s = q = 1 mV and gm/Id 9.18553 /V. The table figures are those of the Results section, in units of the gradient at the inner grid's edge, and their ratio is the ratio that the check judges against one half.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 10 12 12 10

   * - Gradient
     - Common-centroid layout (LSB)
     - Row-order layout (LSB)
     - Ratio
     - Common-centroid table
     - Row table
     - Ratio
   * - linear, worst of the set
     - 0
     - 1.274e-2 (90 deg)
     - 0
     - 0 (1e-16)
     - 3.139
     - 0
   * - quadratic, worst of the set
     - 2.041e-4 (120 deg about (-24.0, +40.5) um)
     - 1.281e-2 (105 deg about (-24.0, +40.5) um)
     - 0.0159
     -
     -
     -
   * - quadratic about the centre, 0 to 135 deg in 45 deg steps
     - 1.664e-4
     - 2.163e-3
     - 0.077
     - 0.0926
     - 1.204
     - 0.077

Every centroid of the common-centroid layout lies on the array centre to the 1 nm grid. In row order the centroids lie up to 1 pitch across and 5.5 pitches along the columns from it.

The row-order quadratic figure over the whole set is close to its linear figure, because a quadratic about a point off the centre holds a linear part, which row order does not cancel. About the centre, the layout figures are the table figures times gm/Id, 1 mV and (h / 100 um)^2, with h = 44.22 um half the longer side of the inner grid. ``test_layout_figures_agree_with_the_table`` in tests/test_placement_check.py checks this within 1 % for both kinds on both layouts, and ``test_inl_against_second_simulation`` runs the static bench on the schematic of dac4 with a gate-offset source on every source sub-device. With the worst quadratic gradient about the centre at q = 20 mV on the common-centroid array, and with the worst linear gradient at s = 2 mV on the row-order array in its place, ngspice at tt and -40 C gives an INL 4.3 % and 2.7 % below the check's figure (``python3 -m pytest -q -s tests/test_placement_check.py -k second`` on the same tree).

Two cells swapped
~~~~~~~~~~~~~~~~~

The fault swapped_cells in signoff/dac4.toml applies tests/faults/swapped_cells.patch to a copy. The patch swaps the lowest sub-device of u3 with the highest sub-device of u11 in the common-centroid table, and ``make array`` rebuilds both views from it. ``allcal check placement`` must then end in ``check placement: FAIL``.

The swap moves the centroids of u3 and u11 by 1 pitch across and 1.75 pitches along the columns, far past the tenth of a pitch. It raises the common-centroid INL only to 1.467e-3 LSB for the linear kind and 1.617e-3 LSB for the quadratic kind, 0.115 and 0.126 of row order, so the halving rule alone would pass this layout. The centroid limit is what catches it. A hand calculation in the review of the dac4 block (Design review) reaches the same conclusion for a one-tile swap, with a linear INL of about 0.5 against a row figure of 1.57 in its own units. These figures come from ``make array`` and ``make placement`` with the patch applied to a clone of the tree of commit 31a0c3e, and the fault passed in ``signoff run signoff/dac4.toml`` with the same check and patch.
