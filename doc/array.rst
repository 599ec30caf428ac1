Source array
============

dac4_array holds the source transistors of all 17 cells of dac4 (the units u0 to u14, the spare and the reference branch ref), each split into N sub-devices. Every sub-device is one source tile, and the tiles stand edge to edge on the grid of the placement table, placed by translation only. A full ring of dummy tiles surrounds them, and one n-tap guard ring with a continuous met1 loop on VDD surrounds the whole source well. The cell is drawn from the table alone, so the table is the single statement of where each sub-device sits. The placement rule itself is described in the Source array placement page.

To build the array from the sized unit, run::

    allcal build dac4 --unit build/unit/unit.json --scheme common-centroid

The command writes build/dac4/placement.csv, build/dac4/dac4_array.gds and build/dac4/dac4_array.spice, and prints the grid, the tile pitch, the outline area, each cell's centroid and the gradient INL of the table. With ``--scheme row`` it writes placement_row.csv, dac4_array_row.gds and dac4_array_row.spice beside them, for comparison. ``make array`` runs both. The common-centroid build also writes the top cell dac4 (dac4.gds and dac4.spice), which the dac4 block page describes, and ``allcal check placement`` then scores both arrays from their layouts (the Source array placement page). A unit file that is missing, not JSON, or gives an odd N stops the command with one line that names the file, and the files already in the output folder are left as they were.

To look at the array, run::

    klayout build/dac4/dac4_array.gds

Tile and tracks
---------------

The array tile is the source tile of the central cells (one pfet_01v8 over its own n-tap row, with the n-well to every edge) with the same metal added over every tile, dummies included:

.. list-table::
   :header-rows: 1
   :widths: 18 12 50

   * - Track
     - Layer
     - Use
   * - VDD
     - met2, 0.6 um
     - mesh strap down each column, with via1 to the tile's met1 strap and source column and two via2 to the met3 strap
   * - VBP
     - met2, 0.28 um
     - gate line down each column, with one via1 to the gate pad of every source tile (none on a dummy)
   * - D_u0 to D_ref
     - met2, 0.28 um
     - 17 drain tracks, one for each cell, at 0.5 um pitch
   * - drain jog
     - met1, 0.32 um
     - leaves the drain column at the middle of the device and passes under all 17 drain tracks
   * - VDD strap
     - met3, 1.6 um
     - mesh strap along each row, edge to edge

Every tile's drain leaves at the same point. The array drops one via1 where the jog meets the track of the tile's cell, so the only difference between two tiles is the place of that via. Below the guard ring, each cell's track in every column meets the cell's own met3 collector, and the track of one column runs on to the bottom edge as the cell's pin (D_u0 to D_u14, D_spare, D_ref). Each drain bus therefore has one connection to the outside, which the next step joins to the cell's cascode. Over the tiles, every drain bus carries the same metal (231.12 um2 of met2 and no met3 at N = 4). Below the ring the buses differ only in how far their tracks run down to their collector.

The VBP tracks rise through the top of the guard ring to one met3 line, which leaves the array as a met2 pin at the top edge. Only gates hang on VBP, so the line carries no DC current.

VDD mesh
--------

VDD reaches the sources through met1 and met3 straps along every row and a met2 strap down every column. A 4 um met3 bar above the array carries VDD from the VDD pin at its middle to two 4 um met3 feeds at the left and right, which join every row's met3 strap. The met1 straps of the rows also join the guard ring on both sides, and the met2 straps join its top and bottom.

The supply drop is measured on the netlist that ``signoff extract`` writes for dac4_array. allcal.checks.mesh runs an operating point at tt and 27 C with VDD at 1.8 V, every drain 0.4 V below VDD and VBP 1.2599 V below VDD (the unit's tt 27 C gate drive), and prints the drop from the VDD port to the source of every active sub-device. The network is linear, so each drop is scaled to 85 uA (all 17 cells on). The worst drop across the mesh is taken as the worst source drop less the least, because every tile has the same path from its straps to its source, and that part drops out of every difference between cells.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure at 85 uA
     - Value
   * - drop from the VDD port to a source, least to worst
     - 275.13 to 284.26 uV
   * - worst drop across the mesh
     - 9.13 uV (a tile of u9)
   * - hand estimate of the same
     - 17.41 uV

These figures were printed by ``test_mesh_drop_of_the_extracted_array`` in tests/test_array.py on the tree of commit 128d520. At about 0.8 % of unit current per mV, 9 uV moves a unit current by under 0.01 %, and the common-centroid placement cancels its linear part.

The hand estimate takes each row's share of 85 uA down the two side feeds, in parallel with the met2 strap of every column, and along the bottom row from both ends to its middle (see ``hand_mesh_drop`` in tests/test_array.py). The extracted figure is 0.52 of it, just inside the factor of 2 that the test allows. A run made while designing the mesh, and not kept as a test, turned on only u0 (bottom row) and then only ref (top row) of the extracted row array. The difference of the two drops gave 0.20 Ohm between the top and bottom rows, where the drawn met3 feeds and met2 straps give 0.39 Ohm by hand. That extracted netlist holds only four VDD resistors below 0.2 Ohm among 49,177, so the wide straps appear to be reduced to a few lumped elements. Treat the extracted mesh drop as about half the drawn one.

Nearly all of the common 275 uV lies between each source column and the device in the extraction, which puts a 401 Ohm resistor (the li source column, 31 squares at 12.8 Ohm) between the device's source terminal and the metal. It is the same for every tile, including the reference branch, so it does not move the mirror ratio.

Guard ring check
----------------

The guard ring is an extra structure. Every tile ties its own well to VDD, so the block is clean in DRC and LVS without the ring, and extraction cannot show it either. ``allcal check guard-ring`` therefore runs a KLayout deck of the project's own, rules/guard_ring.drc, on dac4.gds. It never calls ``signoff``. You run it as:

    allcal check guard-ring --build build/dac4

The deck reads the source and dummy gates (poly over diffusion) from dac4_array and its children, and the port labels from the top cell alone. It traces nets from the n-tap through licon, li, mcon, met1, via, met2 and via2 to the met3 labels. The well is not a conductor here, so the ring reaches VDD only through its own contacts. A via3 that lands on capm joins the capacitor's top plate, not met3. Every rule below writes a category to the report, and each must be empty.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Rule
     - Marks
   * - no_array_devices
     - the layout, when the array holds no source or dummy gate
   * - ring_closed
     - the array's gates, when no closed n-tap loop (tap under nsdm inside nwell) has them in its hole
   * - device_outside_ring
     - every source or dummy gate of the array that lies outside the ring's hole
   * - tap_not_on_vdd
     - the ring's tap, when it is not on the net of the top cell's VDD label
   * - licon_gap
     - every stretch of the ring's tap more than 1 um from a licon
   * - mcon_gap
     - every stretch of the ring's tap more than 1 um from an mcon on li
   * - met1_not_closed
     - the ring, when the met1 over it does not form a closed loop
   * - met1_not_on_vdd
     - met1 over the ring that is not on the top cell's VDD net

The generator places licon and mcon all along the ring at their cut pitch (0.34 and 0.36 um), so the 1 um of the two contact rules lets about five neighbouring cuts go missing and no more. The command prints each rule with its count and ends with ``check guard-ring: PASS`` or ``check guard-ring: FAIL`` and the rules that failed. A rule that the deck did not report, or a report with no rule at all, is a failure. The report (build/check_guard_ring/guard_ring.lyrdb) opens in KLayout's marker browser over the layout. A missing or unreadable layout, deck or report, a layout without dac4 or dac4_array, a deck that stops with an error and a missing ``klayout`` stop the command with one line and exit 2.

On the dac4 built from the sized unit, the deck finds 112 source and dummy gates (one for each tile of the 14 by 8 grid), one closed n-tap loop around them, and every count is 0. These figures come from the guard-ring step of ``allcal verify dac4`` in CI on commit 8f13f8d, which took 3.4 s on 2 cores. That deck did not yet hold the two contact rules, which ``test_built_layout_passes`` in tests/test_guard_ring.py finds empty on the same layout.

The fault guard_ring_deleted in signoff/dac4.toml runs tests/faults/guard_ring.py on the built GDS in the fault's copy. The script finds the cell under dac4_array whose own n-tap closes a loop, removes its placement and the cell, writes the GDS back and reads it again. It fails unless no closed n-tap loop is left in the array and no tap, licon, li or mcon remains on the ring's former band. ``allcal check guard-ring`` must then end in ``check guard-ring: FAIL``. It reports ring_closed 1, device_outside_ring 112 and met1_not_closed 1.

tests/test_guard_ring.py builds dac4 from tests/cases/dac4_unit.json and checks the unchanged layout, which must pass, and seven changed copies, each of which must fail with exactly the counts given in the test: the ring deleted, a 0.5 um gap cut through every layer of the ring, a 0.5 um gap in its met1 alone, the ring's met1 cut loose from the array's VDD straps and vias (a net of its own), one source tile moved 20 um outside the ring, six neighbouring licon cuts left out (2.21 um between cut edges) and six mcon cuts left out (2.35 um). Five licon cuts left out (1.87 um) must still pass.

Sign-off
--------

dac4_array and dac4_array_row are listed in signoff/dac4.toml with parasitics = "rc" and are judged by drc, lvs and pex in ``signoff run signoff/dac4.toml``. ``test_layout_agrees_with_table`` in tests/test_array.py reads every pfet back from each GDS with klayout.db, finds its tile from its position and its cell from the drain bus that it sits on, and checks both against the table for both schemes.
