The dac4 block
==============

dac4 is the top cell of the DAC core. The source array sits in the middle, the switch row lies below it, and the bias and the MIM capacitor share a strip above it. Each unit's source sub-devices in the array join on the cell's drain bus, which leaves the array as one pin and reaches the cell's cascode in the switch row through one connection. The reference branch is a source in the same array and a switch tile at the right end of the row, with both of its outputs on the IREF node. The gate line VBP of every source comes from that node.

To build the block from the sized unit, run::

    allcal build dac4 --unit build/unit/unit.json --scheme common-centroid

It writes build/dac4/dac4.gds and dac4.spice beside placement.csv and the array alone (dac4_array.gds and .spice), and prints each step. dac4.spice is written from the device records of every cell, holds every subcircuit that dac4 uses and simulates on its own. To look at the block, run::

    klayout build/dac4/dac4.gds

Ports
-----

Every port is a label on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 50

   * - Port
     - Layer
     - Edge
     - Function
   * - VDD
     - met3
     - right
     - supply of the sources, cascodes and bias, which joins the array's VDD feed
   * - VDDD
     - met1
     - left
     - supply of the switch drivers
   * - VSS
     - met1
     - left
     - the only ground
   * - IREF
     - met3
     - right
     - the reference branch's drain, which is the VBP node; draw Iref out of it
   * - IOUTP, IOUTN
     - met3
     - left
     - output lines of the 15 units and the spare
   * - T0 to T14, TSP
     - met2
     - bottom
     - inputs of the switch tiles, in the row order below

Floorplan
---------

The switch tiles stand in one row of 17 abutting tiles, each under the column where its cell's drain leaves the array. From left to right the row holds u0, u8, spare, u1, u9, u2, u10, u3, u11, u4, u12, u5, u13, u6, u14, u7 and ref, so the inputs along the bottom edge come in that order. The drain exits are chosen by column in turn, with two exits in one column at least two tracks apart and ref in the last column.

Allcal's channel router joins the 17 drain pins at the bottom of the array to the drain stubs at the top of the switch tiles. The channel is made as low as the router allows, which is 2 um with 3 met3 tracks at the sized unit. Every drain bus is one tree with exactly one connection into its cascode (review row R8). The Channel router page describes the router.

The other nets of the block are drawn as fixed straps:

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Net
     - Path
   * - IOUTP, IOUTN
     - one met3 line each along the switch row, with a via stack on every unit tile's output column, out to the left edge
   * - VBC
     - a met3 line along the row over every cascode gate, up the left side on met2 under the array's VDD feed, and across the top of the bias to its VBC pin
   * - IREF and VBP
     - the ref tile's two outputs joined on met3. IREF leaves on its own met3 line to the right edge. VBP leaves the same node on another met3 line, rises on met2 under the right VDD feed and runs on a met3 bus over the array, which takes the array's gate line, the bias and the MIM capacitor
   * - VSS
     - the switch row's strap out to the left edge, and up the left side on met2 to the bias
   * - VDD
     - the array's feed bar, a met3 drop on the right side to the switch row's strap, a met3 strap from the bias's top strap, and the MIM's met4 top plate down to the feed bar

The reference current flows only between the IREF pin and the ref tile. The VBP line leaves the node on a separate wire and carries no DC current, so the gate line of the sources is not shifted by Iref times its resistance (review row m6).

The MIM capacitor (cap_mim_m3_1, 30 x 24.64 um, about 1.5 pF) fills the strip beside the bias. Its bottom plate is part of the VBP bus and its top plate is on VDD. The MIM capacitor page gives the generator, its capacitance check and the supply rejection study on which this size rests.

Figures
-------

The block is 88.10 x 167.11 um of outline (14722 um2 as drawn, dac4.area_um2 = 14653.4 in signoff on the tree of commit b34dd61), against 20000 um2 for the area row. The rout bench (benches/rout.sp) runs the extracted dac4 with u0 on and every other cell and the spare on IOUTN at 0.7 V, draws 5 uA out of IREF with a bench current source, and steps IOUTP from 0.3 to 1.1 V in 0.05 V steps. At every corner the least Rout is at 1.1 V.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 16

   * - Corner
     - IREF pin (V)
     - VBC (V)
     - Iout (uA)
     - least Rout (MOhm)
   * - tt_m40
     - 0.4550
     - 0.2155
     - 4.99994
     - 969.9
   * - tt_27
     - 0.5304
     - 0.2738
     - 4.99996
     - 620.2
   * - tt_125
     - 0.6483
     - 0.3658
     - 5.00024
     - 379.7
   * - ss_m40
     - 0.4439
     - 0.2032
     - 4.99994
     - 1157.8
   * - ss_27
     - 0.5190
     - 0.2604
     - 4.99996
     - 625.3
   * - ss_125
     - 0.6366
     - 0.3511
     - 5.00024
     - 364.5
   * - ff_m40
     - 0.4661
     - 0.2275
     - 4.99994
     - 879.8
   * - ff_27
     - 0.5418
     - 0.2871
     - 4.99996
     - 621.5
   * - ff_125
     - 0.6601
     - 0.3803
     - 5.00023
     - 393.0

These figures were printed by the rout bench in ``signoff run signoff/dac4.toml`` on the tree of commit b34dd61.

The reference current may run from 2.5 to 7.5 uA. At the two ends, ``signoff sim signoff/dac4.toml rout --at iref=2.5u,7.5u`` (not a sign-off) printed the following on the build of the same commit:

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 16 16

   * - Corner
     - IREF pin at 2.5 uA (V)
     - IREF pin at 7.5 uA (V)
     - least Rout at 2.5 uA (MOhm)
     - least Rout at 7.5 uA (MOhm)
   * - tt_m40
     - 0.5210
     - 0.4055
     - 2307.8
     - 431.6
   * - tt_27
     - 0.6066
     - 0.4738
     - 1590.2
     - 222.9
   * - tt_125
     - 0.7378
     - 0.5826
     - 1258.2
     - 73.4
   * - ss_m40
     - 0.5103
     - 0.3940
     - 2722.7
     - 457.4
   * - ss_27
     - 0.5956
     - 0.4620
     - 1620.0
     - 202.3
   * - ss_125
     - 0.7264
     - 0.5705
     - 1251.8
     - 62.3
   * - ff_m40
     - 0.5318
     - 0.4168
     - 2142.5
     - 417.8
   * - ff_27
     - 0.6176
     - 0.4855
     - 1582.5
     - 240.2
   * - ff_125
     - 0.7491
     - 0.5948
     - 1265.6
     - 84.0

Over the nine corners and 2.5 to 7.5 uA the IREF pin spans 0.394 to 0.749 V, which is 9 mV above the 0.74 V of the plan's port table at ff, 125 C and 2.5 uA. At 7.5 uA and 125 C the source sits closer to saturation and Rout falls to 62.3 MOhm, still three times the 20 MOhm of the rout row, which is judged at 5 uA.
