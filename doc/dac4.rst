The dac4 block
==============

dac4 is the top cell of the DAC core. The source array sits in the middle, the switch row lies below it, and the bias and the VBP capacitor share a strip above it, with the VBC capacitor over the bias. Each unit's source sub-devices in the array join on the cell's drain bus, which leaves the array as one pin and reaches the cell's cascode in the switch row through one connection. The reference branch is a source in the same array and a switch tile at the right end of the row, with both of its outputs on the IREF node. The gate line VBP of every source comes from that node.

To build the block from the sized unit, run::

    allcal build dac4 --unit build/unit/unit.json --scheme common-centroid

It writes build/dac4/dac4.gds and dac4.spice beside placement.csv and the array alone (dac4_array.gds and .spice), and prints each step. It also writes unit_source.spice, the sub-device width, length and count of the unit source as ngspice parameters, which the substrate bench gives its nfet. dac4.spice is written from the device records of every cell, holds every subcircuit that dac4 uses and simulates on its own. To look at the block, run::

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
     - the reference branch's drain, which is the VBP node; draw Iref (2.5 to 7.5 uA, 5 uA nominal) out of it. The pin sits at 0.39 to 0.75 V over that range and the nine corners
   * - IOUTP, IOUTN
     - met3
     - left
     - output lines of the 15 units and the spare, held by your load between 0.3 and 1.1 V
   * - T0 to T14, TSP
     - met2
     - bottom
     - inputs of the switch tiles, in the row order below

Floorplan
---------

The switch tiles stand in one row of 17 abutting tiles, each under the column where its cell's drain leaves the array. From left to right the row holds u0, u8, spare, u1, u9, u2, u10, u3, u11, u4, u12, u5, u13, u6, u14, u7 and ref, so the inputs along the bottom edge come in that order. The drain exits are chosen by column in turn, with two exits in one column at least two tracks apart and ref in the last column.

Allcal's channel router joins the 17 drain pins at the bottom of the array to the drain stubs at the top of the switch tiles. The channel is made as low as the router allows, which is 3 um with 4 met3 tracks at the unit sized for 0.37 % (2 um with 3 tracks at 0.4 %). Every drain bus is one tree with exactly one connection into its cascode (review row R8). The Channel router page describes the router.

The other nets of the block are drawn as fixed straps:

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Net
     - Path
   * - IOUTP, IOUTN
     - one met3 line each along the switch row, with a via stack on every unit tile's output column, out to the left edge
   * - VBC
     - a met3 line along the row over every cascode gate, up the left side on met2 under the array's VDD feed, and across the top of the bias to its VBC pin, with the top plate of the VBC capacitor joined to it by a met4 strap
   * - IREF and VBP
     - the ref tile's two outputs joined on met3. IREF leaves on its own met3 line to the right edge. VBP leaves the same node on another met3 line, rises on met2 under the right VDD feed and runs on a met3 bus over the array, which takes the array's gate line, the bias and the VBP capacitor
   * - VSS
     - the switch row's strap out to the left edge, and up the left side on met2 to the bias
   * - VDD
     - the array's feed bar, a met3 drop on the right side to the switch row's strap, a met3 strap from the bias's top strap, the bottom plate of the VBC capacitor joined to that strap, and the VBP capacitor's met4 top plate down to the feed bar

The reference current flows only between the IREF pin and the ref tile. The VBP line leaves the node on a separate wire and carries no DC current, so the gate line of the sources is not shifted by Iref times its resistance (review row m6). On the extracted block the static bench's full-scale error is -0.00039 to -0.00068 % over the nine corners (the dac4 benches page).

Two cap_mim_m3_1 capacitors decouple the bias lines to VDD. The VBP capacitor fills the strip beside the bias (30 x 25.48 um, 1.55 pF, at the unit sized for 0.37 %), with its bottom plate part of the VBP bus and its top plate on VDD. The VBC capacitor lies over the bias (1.1 pF from ``[vbc_capacitor] c_pf`` of the cell parameter file, 22.755 x 23.86 um), with its top plate on VBC and its bottom plate on VDD. Without it the bias mirror lets VSS onto the cascode gates and the block fails the substrate row. The MIM capacitor page gives the generator, its capacitance check, the supply rejection study and the study on the substrate bench that set the VBC size.

Figures
-------

With the unit sized for 0.37 % and the VBC capacitor, the block is 93.46 x 175.32 um of outline (dac4.area_um2 = 16312 in ``signoff run`` on the tree of commit 506bf19), against 20000 um2 for the area row. With the unit sized for 0.4 % and no VBC capacitor it was 88.10 x 167.11 um (14653.4 um2 on the trees of commits b34dd61 and 1f62344), and the figures below are from that block. On the tree of commit 506bf19 the least Rout is 358.8 MOhm at ss, 125 C (the dac4 benches page). The rout bench (benches/rout.sp) runs the capacitance-only extraction of dac4 with u0 on and every other cell and the spare on IOUTN at 0.7 V, draws 5 uA out of IREF with a bench current source, and steps IOUTP from 0.3 to 1.1 V in 0.05 V steps. At every corner the least Rout is at 1.1 V.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 16

   * - Corner
     - IREF pin (V)
     - VBC (V)
     - Iout (uA)
     - least Rout (MOhm)
   * - tt_m40
     - 0.4554
     - 0.2160
     - 4.99999
     - 994.7
   * - tt_27
     - 0.5308
     - 0.2745
     - 5.00000
     - 635.2
   * - tt_125
     - 0.6487
     - 0.3666
     - 5.00027
     - 391.7
   * - ss_m40
     - 0.4443
     - 0.2038
     - 4.99999
     - 1193.1
   * - ss_27
     - 0.5194
     - 0.2611
     - 5.00000
     - 641.6
   * - ss_125
     - 0.6369
     - 0.3519
     - 5.00027
     - 376.7
   * - ff_m40
     - 0.4665
     - 0.2280
     - 4.99998
     - 899.6
   * - ff_27
     - 0.5422
     - 0.2878
     - 5.00000
     - 635.6
   * - ff_125
     - 0.6605
     - 0.3811
     - 5.00027
     - 404.9

These figures were printed by the rout bench in ``signoff run signoff/dac4.toml`` on the tree of commit 1f62344. The least Rout over the nine corners is 376.7 MOhm at ss, 125 C, against at least 20 MOhm for the rout row.

The reference current may run from 2.5 to 7.5 uA. At the two ends, ``signoff sim signoff/dac4.toml rout --at iref=2.5u,7.5u`` (not a sign-off) printed the following on the same build:

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 16 16

   * - Corner
     - IREF pin at 2.5 uA (V)
     - IREF pin at 7.5 uA (V)
     - least Rout at 2.5 uA (MOhm)
     - least Rout at 7.5 uA (MOhm)
   * - tt_m40
     - 0.5212
     - 0.4060
     - 2332.5
     - 454.6
   * - tt_27
     - 0.6068
     - 0.4743
     - 1603.2
     - 236.7
   * - tt_125
     - 0.7379
     - 0.5832
     - 1268.9
     - 80.3
   * - ss_m40
     - 0.5105
     - 0.3946
     - 2756.4
     - 486.9
   * - ss_27
     - 0.5958
     - 0.4626
     - 1634.3
     - 216.2
   * - ss_125
     - 0.7266
     - 0.5710
     - 1262.8
     - 68.4
   * - ff_m40
     - 0.5320
     - 0.4174
     - 2163.3
     - 437.0
   * - ff_27
     - 0.6178
     - 0.4860
     - 1595.0
     - 253.7
   * - ff_125
     - 0.7493
     - 0.5954
     - 1276.1
     - 91.7

Over the nine corners and 2.5 to 7.5 uA the IREF pin spans 0.395 to 0.749 V, inside the 0.39 to 0.75 V of the port table. At 7.5 uA and 125 C the source sits closer to saturation and Rout falls to 68.4 MOhm (ss, 125 C), still three times the 20 MOhm of the rout row, which is judged at 5 uA.

Extraction
----------

signoff extracts dac4 with capacitance only (parasitics = "c" in signoff/dac4.toml), and every other cell, dac4_array among them, with wire resistance as well ("rc"). Of the 48,443 resistors in the RC extraction of dac4, 46,187 lie in the VDD mesh, and they set the cost of every simulation of the block. The drop across that mesh is measured instead on the RC extraction of dac4_array, 9.13 uV at 85 uA or 0.007 % of a unit (the Source array page).

benches/op_time.sp biases dac4 as the rout bench does and takes 18 operating points in one ngspice process, with IOUTP from 0.3 to 1.1 V, printing ngspice's elapsed time after the start, after the first point and after the last. The table gives three runs of it with each extraction at tt and 27 C. Each run is ``ngspice -b`` on the deck that ``signoff sim CONFIG op_time --corner tt_27`` wrote, where CONFIG lists dac4 alone with parasitics "c" or "rc" and the bench op_time. The runs were made one after another on the tree of commit 1f62344, on a machine with 8 cores and no other load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Capacitance only
     - RC
   * - start (model loading, netlist parsing and setup)
     - 0.69 to 0.88 s
     - 4.06 to 5.01 s
   * - first operating point
     - 0.026 to 0.027 s
     - 0.74 to 0.89 s
   * - each further operating point
     - 0.023 to 0.025 s
     - 0.80 to 0.87 s
   * - whole run of 18 points
     - 1.1 to 1.4 s
     - 18.4 to 20.8 s
   * - unit current at IOUTP 0.7 V
     - 4.9999964 uA
     - 4.9999593 uA
   * - VBC
     - 0.274539 V
     - 0.273835 V

The unit current differs by 7 ppm and VBC by 0.7 mV. A bench that runs every code of the block in one process therefore costs about a second with capacitance only and about 20 s with RC, and a 40-sample Monte Carlo multiplies that by 40.

The rout bench was also run on the RC extraction at all nine corners (``signoff sim CONFIG rout``, same tree). Its least Rout is 2.3 to 3.3 % lower than the capacitance-only figure at every corner, 364.5 against 376.7 MOhm at ss and 125 C, so either extraction meets the 20 MOhm of the rout row by a factor of 18. The difference does not come from the VDD mesh. Setting the 46,187 VDD resistors of the RC netlist to 1 mOhm leaves 365.1 MOhm at ss and 125 C, setting the resistors of the drain buses and the cascode and switch nodes alone to 1 mOhm gives 373.0 MOhm, and setting every resistor to 1 mOhm gives 376.7 MOhm, the capacitance-only figure. Which part of those nets lowers Rout was not studied.
