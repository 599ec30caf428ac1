MIM capacitor
=============

``cap_mim`` in allcal/layout/devices.py draws one sky130_fd_pr__cap_mim_m3_1, the kit's metal-insulator-metal capacitor between met3 and capm. Like ``mos`` and ``inverter``, it draws a primitive cell without ports, and the cell that places it maps the capacitor's two nets onto its own. The call returns the drawn cell with its pins and one device record, so the layout and the schematic of the capacitor come from the same W and L.

To draw a capacitor and place it in a cell, for example between VBC and VDD::

    from allcal.layout.devices import cap_mim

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

The netlist template (allcal/templates/dac4_cells.spice.j2) writes each device with the nets of its record, top plate first, so the capacitor above is written as::

    XC1 VBC VDD sky130_fd_pr__cap_mim_m3_1 W=25.67 L=25.67

``test_template_writes_the_cap_line`` in tests/test_mim.py checks this line.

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

dac4 has two capacitors in the strip above the array, both drawn by ``cap_mim`` and netlisted from their device records, so LVS sees them.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 48

   * - Line
     - Size
     - Plates
     - Place
   * - VBP
     - one of 30 x 25.48 um, 1.55 pF
     - top VDD, bottom VBP
     - beside the bias, its bottom plate part of the gate bus
   * - VBC
     - one of 22.755 x 23.86 um, 1.10 pF
     - top VBC, bottom VDD
     - over the bias, its bottom plate joined to the bias VDD tie, its top plate up to the VBC line on met4

The sizes are those of the unit sized for 0.37 % (``make unit``). The VBC capacitance comes from the cell parameter file (``[vbc_capacitor] c_pf``, 1.1 pF in allcal/data/dac4_cells.toml). The top cell gives the capacitor the full capm height that the bias leaves between the gate bus below and the VBC line above, 1.34 um from each (capm.11 of Magic's tech file), and splits the value over the fewest equal capacitors of at most 30 um. The bias has no met3, so the capacitor lies over it and adds no area. A value above one capacitor's 1.45 pF at this height takes a second capacitor to the right of the first, and the VBP capacitor moves right to make room.

VBC needs a capacitor of its own because the bias mirror pulls it down from VSS, so VSS reaches the cascode gates of every cell. The size was chosen by a study on the substrate bench (Benches page), with the VBC capacitance set through a copy of the cell parameter file. Each value was built from the same unit.json, extracted and run at the nine corners by::

    allcal build dac4 --unit build/unit/unit.json --params PARAMS --scheme common-centroid --out build/study/VALUE
    signoff sim CONFIG substrate

where CONFIG includes signoff/dac4.limits.toml, lists dac4 from that folder with ``parasitics = "c"``, and has the substrate bench. The row without a capacitor was built with tests/faults/vbc_capacitor.patch applied to a copy of the package. The package in the runs was that of commit 506bf19, with the unit sized for 0.37 % (W = 23.56 um, L = 9.05 um in 4 sub-devices).

Least ratio over 1 kHz to 100 MHz, with the frequency where it falls (MHz):

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10

   * - VBC (pF)
     - tt_m40
     - tt_27
     - tt_125
     - ss_m40
     - ss_27
     - ss_125
     - ff_m40
     - ff_27
     - ff_125
   * - none
     - 6.69 (40)
     - 7.21 (40)
     - 9.27 (32)
     - 6.18 (40)
     - 6.73 (40)
     - 7.74 (32)
     - 7.28 (50)
     - 7.85 (40)
     - 11.98 (32)
   * - 0.25
     - 9.39 (50)
     - 10.28 (40)
     - 14.27 (40)
     - 8.90 (50)
     - 9.83 (40)
     - 11.69 (40)
     - 9.97 (50)
     - 10.94 (40)
     - 19.15 (32)
   * - 0.5
     - 11.76 (50)
     - 12.90 (50)
     - 19.15 (40)
     - 11.17 (50)
     - 12.34 (50)
     - 14.99 (40)
     - 12.46 (50)
     - 13.74 (50)
     - 27.81 (32)
   * - 1
     - 15.39 (63)
     - 16.91 (63)
     - 28.48 (40)
     - 14.52 (63)
     - 16.02 (63)
     - 20.13 (50)
     - 16.43 (63)
     - 18.24 (50)
     - 47.92 (3.2)
   * - 1.1
     - 15.97 (63)
     - 17.50 (63)
     - 30.27 (40)
     - 15.04 (63)
     - 16.55 (63)
     - 20.93 (50)
     - 17.08 (63)
     - 18.95 (63)
     - 49.63 (3.2)
   * - 1.15
     - 16.25 (63)
     - 17.78 (63)
     - 31.13 (50)
     - 15.29 (63)
     - 16.80 (63)
     - 21.31 (50)
     - 17.40 (63)
     - 19.28 (63)
     - 50.48 (3.2)
   * - 1.2
     - 16.52 (63)
     - 18.05 (63)
     - 31.95 (50)
     - 15.53 (63)
     - 17.04 (63)
     - 21.68 (50)
     - 17.70 (63)
     - 19.60 (63)
     - 51.30 (2.5)
   * - 1.25
     - 16.78 (63)
     - 18.32 (63)
     - 32.75 (50)
     - 15.76 (63)
     - 17.27 (63)
     - 22.03 (63)
     - 18.00 (63)
     - 19.91 (63)
     - 52.06 (2.5)
   * - 1.5
     - 17.81 (79)
     - 19.41 (79)
     - 36.50 (63)
     - 16.69 (79)
     - 18.23 (79)
     - 23.39 (79)
     - 19.19 (79)
     - 21.24 (79)
     - 55.95 (2.5)
   * - 2
     - 19.19 (100)
     - 20.66 (100)
     - 40.44 (100)
     - 17.88 (100)
     - 19.29 (100)
     - 24.65 (100)
     - 20.83 (100)
     - 22.82 (100)
     - 63.78 (2.0)

ss at -40 C is the worst corner at every value. Without a capacitor the row fails at eight corners, and the least ratio falls between 30 and 50 MHz. 1.1 pF is the smallest value, in steps of 0.05 pF, that holds the row at every corner with 1.5 times margin (15.04 at ss_m40, against 14.52 at 1 pF). The capacitor moves the least ratio up in frequency, and above 1.5 pF it falls at the 100 MHz end of the sweep.

The block's area does not change with the VBC capacitor. ``signoff run CONFIG --only drc,lvs`` on the study builds gave 16306 um2 without it and 16312 um2 with 1.1 or 2 pF. The 6 um2 are the met4 strap and via3 pads above the VBC line. Both builds passed DRC and LVS. Before this issue, dac4 with the unit sized for 0.4 % and no VBC capacitor measured 14653 um2. The rise to 16306 um2 comes from the larger unit (tile pitch 9.61 x 7.37 um to 10.28 x 7.82 um).

The VBP capacitor fills the rest of the strip beside the bias, so it also adds no area. By the supply-rejection tables above it lowers the output current per volt of supply at 1 MHz by about 5 %, and VBP follows VDD within 0.8 % at 1 MHz with or without it. Those tables also show a capacitor on VBC doing more for supply rejection than one on VBP.

The study leaves out the resistance of the capacitor plates, because the kit's model in the combined library is a pure capacitance.
