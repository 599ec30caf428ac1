MIM capacitor
=============

``cap_mim`` in allcal/devices.py draws one sky130_fd_pr__cap_mim_m3_1, the kit's metal-insulator-metal capacitor between met3 and capm. Like ``mos`` and ``inverter``, it draws a primitive cell without ports, and the cell that places it maps the capacitor's two nets onto its own. The call returns the drawn cell with its pins and one device record, so the layout and the schematic of the capacitor come from the same W and L.

To draw a capacitor and place it in a cell, for example between VBC and VDD::

    from allcal.devices import cap_mim

    cap = cap_mim(canvas, "dac4_mim", 25.67, 25.67)
    canvas.place(cell, cap, x, y, nets={"top": "VBC", "bottom": "VDD"}, name="XC1")

W is the capm width along x and L its length along y, in um, with capm drawn from the cell origin. Both must lie within the kit's range of 2 to 30 um and on the 5 nm grid. Any other value stops the call with an AllcalError that names the value.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Layer
     - GDS
     - Drawn as
   * - capm
     - 89/44
     - W by L from the origin
   * - met3
     - 70/20
     - bottom plate, capm grown by 0.14 um on every side (capm.3)
   * - via3
     - 70/44
     - 0.2 um cuts at 0.2 um spacing, as many as fit 0.14 um inside capm (capm.4), centred on both axes
   * - met4
     - 71/20
     - top plate over the cuts, 0.065 um beyond the outer cuts (m4.3)

Every rule value is held once in allcal/kit.py with the deck rule that it comes from. tests/test_kit.py checks each one against the kit's KLayout deck (sky130A_mr.drc) or Magic's tech file, and the W and L range against the defaults of the device generator in Magic's sky130A.tcl. The kit module also holds the rules that bind the cell that places a capacitor:

.. list-table::
   :header-rows: 1
   :widths: 40 10 40

   * - Rule
     - Value
     - Source
   * - capm to capm
     - 0.84 um
     - capm.2a
   * - bottom plate to bottom plate, or to other met3
     - 1.2 um
     - capm.2b, capm.2b_a
   * - met3 of another net to capm
     - 1.34 um
     - capm.11 in Magic's tech file (the KLayout deck asks 0.5 um)
   * - via2 cut to capm
     - 0.14 um
     - capm.8 in Magic's tech file, 0.10 um to its via2 contact, which is the cut grown by 0.04 um
   * - via3 outside capm to capm
     - 0.14 um
     - capm.5

Pins and device record
----------------------

.. list-table::
   :header-rows: 1
   :widths: 10 10 40 30

   * - Net
     - Layer
     - Shape
     - Outline edges touched
   * - top
     - met4
     - the top plate
     - none
   * - bottom
     - met3
     - four strips of the bottom plate's rim outside capm
     - left, bottom, right and top, one each

The outline is the bottom plate. The device record holds the model sky130_fd_pr__cap_mim_m3_1, W, L, one finger and the nets (c0, top) and (c1, bottom), top plate first, as Magic extracts the device. Signoff's LVS fails a capacitor whose plates are swapped in the schematic. It compares MIM sizes by area alone, so a schematic with W and L swapped, or with any other W and L of the same area, still passes. For that reason tests/test_mim.py checks that the drawn capm width along x equals W.

Put the top plate on the bias line and the bottom plate on VDD. The met3 bottom plate couples to the substrate and to met3 nearby, which does no harm on VDD.

The netlist template (allcal/templates/dac4_cells.spice.j2) writes every device with four nets, d, g, s and b. A cell that places a capacitor can therefore be drawn, but its schematic cannot be written yet. Once the template prints each device's nets in the order of its record, the capacitor above is written as::

    XC1 VBC VDD sky130_fd_pr__cap_mim_m3_1 W=25.67 L=25.67

``test_template_writes_the_cap_line`` in tests/test_mim.py checks this line and is marked as an expected failure. It fails once the template prints the line, and the mark must then be removed.

Capacitance
-----------

The kit's model in the combined library, which Allcal and signoff simulate with, gives C = Ca (W + dW)(L + dW). At nominal capacitance Ca = 2.0 fF/um2 (sw_cap_mim_ca) and dW = 0.15 um (sw_cap_mim_dw), from libs.tech/combined/continuous/parameters_cap_nom.spice. Multiplied out, this is 2.0 fF for every um2 of capm, 0.15 fF for every um of its perimeter and 0.045 fF besides. The kit's high and low capacitance corners move Ca by +0.23 and -0.22 fF/um2 and dW by +0.095 and -0.095 um.

tests/test_mim.py draws each size below, reads the capm area and perimeter back from the GDS with klayout.db and computes C from them. The figure must lie within 0.01 % of the hand figure written in the test, and the capm width along x and its height must equal W and L. The test also drives every size with 1 V at 1 MHz in ngspice, using the kit's model, and takes C from the current. A capacitor drawn at twice the area, or with W and L swapped, fails the comparison.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16

   * - W x L (um)
     - Hand (fF)
     - Read back (fF)
     - ngspice (fF)
   * - 2 x 2
     - 9.245
     - 9.2450
     - 9.2450
   * - 30 x 30
     - 1818.045
     - 1818.0450
     - 1818.0450
   * - 10 x 25
     - 510.545
     - 510.5450
     - 510.5450
   * - 25 x 10
     - 510.545
     - 510.5450
     - 510.5450
   * - 7.335 x 2.005
     - 32.26035
     - 32.2604
     - 32.2604

Supply rejection
----------------

benches/psrr_mim.sp shows where a MIM capacitor improves the supply rejection of a unit. It biases dac4 as the rout bench does. A reference unit has both outputs on VBP, 5 uA is drawn out of VBP, and dac4_bias sets VBC. Fifteen more units with T high and their outputs held at 0.7 V stand for the rest of the array, so all 68 source tiles load VBP and all 17 cascodes load VBC. The unit under test has both outputs held at 0.7 V. VDD and VDDD each carry 1 V of AC, and the bench prints the AC current out of the unit's IOUTP per volt of supply, with no capacitor, with 0.5 to 4 pF from VBP to VDD, and with 0.5 to 8 pF from VBC to VDD. Every capacitor is the kit's cap_mim_m3_1 with its top plate on the bias line. The bench also prints the swing of VBP and of VBC against VDD at 1 MHz.

signoff supplies the models, the cells and vdd, so the bench is run through a signoff configuration that lists dac4_unit and dac4_bias, such as signoff/dac4.toml, with this entry::

    [[bench]]
    name = "psrr_mim"
    deck = "benches/psrr_mim.sp"

Then run::

    signoff sim CONFIG psrr_mim --corner tt_27 --schematic

Without ``--schematic`` the bench runs on the netlists that signoff extracts from the cells, which include the junction capacitance to the n-well that the schematic leaves out. The console line is cut short, and run.log in the run folder under build/signoff holds every figure.

Each capacitor value is made of equal square capacitors. The footprint counts the bottom plates in rows of at most three, 1.2 um apart.

.. list-table::
   :header-rows: 1
   :widths: 10 22 12 14 14

   * - Value
     - Capacitors
     - C (fF)
     - capm (um2)
     - Footprint (um2)
   * - 0.5 pF
     - one of 15.66 um
     - 499.9
     - 245.2
     - 254.1
   * - 1 pF
     - one of 22.21 um
     - 999.9
     - 493.3
     - 505.8
   * - 2 pF
     - two of 22.21 um
     - 1999.9
     - 986.6
     - 1038.6
   * - 4 pF
     - three of 25.67 um
     - 4000.0
     - 1976.8
     - 2082.5
   * - 8 pF
     - six of 25.67 um
     - 8000.1
     - 3953.7
     - 4261.3

The figures below were printed by ``signoff sim CONFIG psrr_mim --corner tt_27``, with and without ``--schematic``, on a configuration that includes signoff/dac4.limits.toml and lists dac4_unit, dac4_bias and the bench. The cells were drawn by ``allcal build cells`` from tests/cases/dac4_unit.json (source W = 21.76 um, L = 8.38 um in 4, cascode W = 10 um, L = 1 um in 2) on the tree of commit 07c35b0. The unit carries 5.000 uA, with VBP at 0.531 V and VBC at 0.274 V.

Output current per volt of supply, extracted cells (nA/V, swings in mV/V):

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 12 12

   * - Capacitor
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - VBP swing
     - VBC swing
   * - none
     - 0.810
     - 77.26
     - 414.0
     - 822.4
     - 8.51
     - 199.4
   * - 0.5 pF on VBP
     - 0.811
     - 77.27
     - 405.4
     - 822.5
     - 8.30
     - 199.1
   * - 1 pF on VBP
     - 0.813
     - 77.28
     - 397.2
     - 822.8
     - 8.10
     - 198.8
   * - 2 pF on VBP
     - 0.817
     - 77.28
     - 381.8
     - 823.9
     - 7.73
     - 198.3
   * - 4 pF on VBP
     - 0.823
     - 77.23
     - 355.0
     - 827.5
     - 7.07
     - 197.4
   * - 0.5 pF on VBC
     - 0.810
     - 77.33
     - 389.1
     - 565.7
     - 8.09
     - 177.8
   * - 1 pF on VBC
     - 0.810
     - 77.34
     - 358.4
     - 467.6
     - 7.53
     - 155.4
   * - 2 pF on VBC
     - 0.810
     - 77.26
     - 303.8
     - 390.8
     - 6.49
     - 118.7
   * - 4 pF on VBC
     - 0.810
     - 76.61
     - 238.8
     - 343.8
     - 5.21
     - 76.7
   * - 8 pF on VBC
     - 0.810
     - 73.79
     - 188.2
     - 319.1
     - 4.20
     - 43.5

Output current per volt of supply, schematic (nA/V, swings in mV/V):

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 12 12

   * - Capacitor
     - 1 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - VBP swing
     - VBC swing
   * - none
     - 0.409
     - 36.79
     - 225.5
     - 424.2
     - 4.21
     - 151.9
   * - 0.5 pF on VBP
     - 0.410
     - 36.89
     - 221.2
     - 424.8
     - 4.11
     - 151.7
   * - 1 pF on VBP
     - 0.412
     - 36.98
     - 217.1
     - 425.5
     - 4.01
     - 151.5
   * - 2 pF on VBP
     - 0.415
     - 37.16
     - 209.5
     - 427.1
     - 3.82
     - 151.2
   * - 4 pF on VBP
     - 0.422
     - 37.48
     - 196.1
     - 430.7
     - 3.49
     - 150.7
   * - 0.5 pF on VBC
     - 0.409
     - 36.76
     - 200.7
     - 280.9
     - 3.77
     - 136.4
   * - 1 pF on VBC
     - 0.409
     - 36.70
     - 174.3
     - 242.6
     - 3.29
     - 119.4
   * - 2 pF on VBC
     - 0.409
     - 36.50
     - 130.7
     - 223.1
     - 2.50
     - 91.0
   * - 4 pF on VBC
     - 0.409
     - 35.80
     - 81.8
     - 217.5
     - 1.58
     - 58.3
   * - 8 pF on VBC
     - 0.409
     - 33.50
     - 45.4
     - 217.1
     - 0.87
     - 32.8

VBP already follows VDD closely, because the gates of the 68 source tiles, whose sources and wells are on VDD, and the diode-connected reference branch hold it there. On the extracted cells it swings 8.5 mV per volt of supply at 1 MHz. VBC comes from the nfet sink of dac4_bias and swings 199 mV/V, and the unit's output current falls as that swing is taken out. A capacitor on VBP therefore gains little. 4 pF there lowers the figure by 14 % at 1 MHz, leaves it unchanged at 10 MHz and raises it by 2 % at 1 kHz.

Size in dac4
------------

The plan puts the capacitor between VBP and VDD, and dac4 draws it there: one capacitor of 30 x 24.64 um (about 1.5 pF by the hand formula above), which fills the strip beside the bias over the array, so it adds no area to the block. Its bottom plate is part of the VBP bus and its top plate is on VDD. By the table above it lowers the output current per volt of supply at 1 MHz by about 5 % (between the 1 pF and 2 pF rows), and VBP follows VDD within 0.8 % at 1 MHz with or without it.

The study shows that the cascode gate line VBC, not VBP, lets the supply through. 4 pF between VBC and VDD, as three capacitors of 25.67 um with their top plates on VBC in about 2,080 um2, would lower the figure from 414 to 239 nA/V at 1 MHz and from 822 to 344 nA/V at 10 MHz on the extracted cells. Twice the capacitance takes another 2,180 um2 and lowers the figure by a further 21 % at 1 MHz and 7 % at 10 MHz. That capacitor is not part of dac4 yet. It is a change to the plan, and its footprint would count toward the area row of 20,000 um2 wherever it does not lie over other circuits.

The study leaves out the following:

- the routing of VBP and VBC between dac4_bias, the array and the capacitors, and the wiring and junctions of the source array beyond those of one dac4_unit
- the other corners, since the figures are at tt and 27 C only
- the resistance of the capacitor plates, because the kit's model in the combined library is a pure capacitance
