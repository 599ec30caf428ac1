Source array placement
======================

The source transistor of each dac4 cell is split into N equal sub-devices (tiles), with N even. The 15 unit cells u0 to u14, the spare cell and the reference branch ref make 17 cells, so the array holds 17 N source tiles. Code n turns on u0 to u(n-1). The tiles are placed on an inner grid of R x C positions, and positions that no cell needs are filled with dummy tiles. One full ring of dummy tiles surrounds the inner grid, so the whole array is (R + 2) x (C + 2) tiles.

allcal.placement works out which cell goes on each position and writes the result as a placement table, which the array layout reads. Two schemes are provided. The common-centroid scheme is the one to use for the DAC. The row scheme exists as a reference against which the gradient figures of the common-centroid scheme are judged.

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
