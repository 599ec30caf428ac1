Bias cell
=========

dac4_bias sets the cascode gate line VBC of dac4 from the reference current. It is a wide-swing bias: a replica of the unit's source and cascode holds the source of every unit about 0.12 V above its saturation voltage, at every corner and over the reference range of 2.5 to 7.5 uA. The source gate line VBP comes from the reference branch, one dac4_unit with T high and both outputs on VBP, from which your reference draws Iref. VBP is therefore the IREF pin, and the bias cell takes it as an input.

Circuit
-------

XCOPY, a pfet_01v8 with its gate on VBP, copies a quarter of Iref into the nfet diode XMIRROR. XSINK mirrors that current with a gain of about 4 and sinks it from VBC. The current reaches VBC from VDD through XREPLICA, whose gate is on VBP, and XDIODE, whose gate and drain are on VBC.

XREPLICA is 1.4 times as wide as the unit source at the same length, so it runs at 0.75 to 0.83 of the source's current density. It is therefore in triode, and its Vsd settles where its current equals the mirror's, a little below its saturation voltage. XDIODE is a quarter of the cascode's width at twice its length and carries about Iref, so its Vsg exceeds the unit cascode's. That difference adds to the replica's Vsd, and the unit source sits at::

    Vsd = Vsd(XREPLICA) + Vsg(XDIODE) - Vsg(cascode)

Both terms follow the threshold and the overdrive of the unit devices over process, temperature and Iref.

The nfet mirror runs in weak inversion, with a W/L of 40 at its output, so it stays saturated down to about 0.1 V on VBC. XSINK is drawn at L = 2.5 um against 2 um for XMIRROR. The kit's nfet_01v8 has a lower threshold at the longer gate, so the mirror gain falls from about 1.15 at -40 C to 1.05 at 125 C. This takes out most of the rise of the diode's Vsg step with temperature, which would otherwise hold the source further above saturation when hot than when cold, and so take room from the cascode at 125 C.

The bias has one operating point. While VBC is near VDD, the reference cascode is off, so Iref pulls VBP down, XCOPY conducts and XSINK pulls VBC down until the replica branch carries the mirror current.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.8 V, and the n-well of the pfets
   * - VSS
     - ground
     - substrate tie of the nfets
   * - VBP
     - input
     - source gate line, set by the reference branch (the IREF pin)
   * - VBC
     - output
     - cascode gate line

Devices
-------

Every size except the nfet mirror follows the unit by a fixed ratio, so the cell is redrawn with the unit whenever the cell parameter file changes. The table gives the devices at the unit that ``make fit unit`` sizes (source W = 21.76 um, L = 8.38 um in 4 sub-devices, cascode W = 10 um, L = 1 um in 2 fingers), as written to build/cells/dac4_bias.spice. W is the width of one finger.

.. list-table::
   :header-rows: 1
   :widths: 12 12 8 8 8 30 22

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Drain, gate, source, bulk
     - Size rule
   * - XCOPY
     - pfet_01v8
     - 5.44
     - 8.38
     - 1
     - MIRROR, VBP, VDD, VDD
     - source W / 4, source L
   * - XMIRROR
     - nfet_01v8
     - 10
     - 2
     - 2
     - MIRROR, MIRROR, VSS, VSS
     - fixed
   * - XSINK
     - nfet_01v8
     - 10
     - 2.5
     - 10
     - VBC, MIRROR, VSS, VSS
     - fixed
   * - XREPLICA
     - pfet_01v8
     - 10.15
     - 8.38
     - 3
     - REPLICA, VBP, VDD, VDD
     - 1.4 x source W, source L
   * - XDIODE
     - pfet_01v8
     - 2.5
     - 2
     - 1
     - VBC, VBC, REPLICA, VDD
     - cascode W / 4, 2 x cascode L

The replica is split into as many fingers as keep each within the latch-up distance of the well tie. Where a quarter of the cascode width falls under the kit's least width of 0.42 um, the diode is drawn at 0.42 um with its W/L kept. At the sizes of the shipped cell parameter file (allcal/data/dac4_cells.toml) the same rules give a copy of 6 um by 7.2 um, a replica of 3 fingers of 11.2 um by 7.2 um and the same diode.

The nfets are placed in a row over a p-tap strap on VSS, and the pfets in a row under an n-tap strap on VDD, in one n-well tied to VDD. The two rows face each other across a channel that carries the gate bars. The VDD and VSS straps run to both side edges, and each port is labelled on met1. The cell is 955.25 um2 at the sized unit (dac4_bias.area_um2 in ``signoff run`` at commit f00d576). The same generator draws the bias of each sweep size set, and sign-off judges those too. It contains no ideal element, so LVS compares every device.

Checking the bias
-----------------

To check the bias at the sized unit, run::

    make bias

which draws the cells from build/unit/unit.json and runs::

    allcal check bias --cells build/cells --work build/check_bias

The check reads the schematic netlists dac4_unit.spice and dac4_bias.spice from the cells folder and writes one deck for each of the nine corners (tt, ss and ff at -40, 27 and 125 C, 1.8 V) into its own folder under ``--work`` (build/check_bias). The decks run as ngspice processes of one thread each, on at most 4 workers (``--jobs``), with the kit's combined model library. Each deck holds three equal copies of the reference branch, dac4_bias and one dac4_unit with T high, and steps Iref over 2.5, 5 and 7.5 uA. At each current it takes the operating point with IOUTP at every 0.1 V from 0.3 to 1.1 V, which is the output range of the port table, while IOUTN stays at 0.7 V. It then returns IOUTP to 0.7 V and runs a 400 us transient in which the second copy starts with VBC held at VDD and the third with VBC held at VSS.

.. list-table::
   :header-rows: 1
   :widths: 60 25

   * - Figure
     - Limit
   * - Vsd - vdsat of the unit source, vdsat read from @m[vdsat] of the source device in dac4_unit
     - at least 0.1 V
   * - Vds - vdsat of XSINK
     - above 0
   * - Vsd - vdsat of the unit cascode, at every IOUTP from 0.3 to 1.1 V
     - above 0
   * - VBC and VBP after both starts and at the operating point
     - within 1 mV

The check also fails when a start did not hold VBC at VDD or VSS, when VBC still moves by more than 0.1 mV over the last 100 us, when ngspice fails, and when any value is missing or cannot be read. It prints one row for each corner, Iref and IOUTP, a summary for each corner and the least margins with their places. The last verdict line reads ``check bias: PASS`` (exit 0) or ``check bias: FAIL`` with each failure listed above it (exit 1). A missing cell netlist or a bad option stops the check with one line and exit 2.

Results
-------

The figures below were made by ``make bias`` on the tree of commit 1f62344, on the cells drawn from build/unit/unit.json of ``make fit unit``. Margins are in mV and take in every IOUTP from 0.3 to 1.1 V. The least cascode margin of every corner occurs with IOUTP at 1.1 V and 7.5 uA.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 12 10 10 12 12

   * - Corner
     - Least Vsd - vdsat
     - Greatest Vsd - vdsat
     - XSINK Vds - vdsat
     - Cascode Vsd - vdsat
     - Starts agree (mV)
     - VBC (V)
     - IREF pin (V)
   * - tt, -40 C
     - 120.9
     - 130.8
     - 88.8
     - 145.3
     - 0.006
     - 0.135 to 0.321
     - 0.406 to 0.521
   * - tt, 27 C
     - 119.0
     - 140.0
     - 118.6
     - 107.7
     - 0.003
     - 0.177 to 0.405
     - 0.474 to 0.607
   * - tt, 125 C
     - 123.9
     - 151.9
     - 174.4
     - 40.1
     - 0.014
     - 0.250 to 0.522
     - 0.583 to 0.738
   * - ss, -40 C
     - 118.8
     - 129.0
     - 75.6
     - 120.3
     - 0.005
     - 0.121 to 0.309
     - 0.395 to 0.510
   * - ss, 27 C
     - 117.2
     - 138.6
     - 104.2
     - 93.1
     - 0.003
     - 0.162 to 0.393
     - 0.463 to 0.596
   * - ss, 125 C
     - 122.0
     - 150.5
     - 159.1
     - 30.7
     - 0.013
     - 0.234 to 0.509
     - 0.571 to 0.727
   * - ff, -40 C
     - 123.2
     - 132.4
     - 102.2
     - 165.1
     - 0.006
     - 0.148 to 0.332
     - 0.417 to 0.532
   * - ff, 27 C
     - 120.9
     - 141.3
     - 133.0
     - 119.3
     - 0.003
     - 0.191 to 0.417
     - 0.486 to 0.618
   * - ff, 125 C
     - 126.0
     - 153.3
     - 189.7
     - 47.8
     - 0.015
     - 0.265 to 0.535
     - 0.595 to 0.749

The least source margin is 117.2 mV (ss, 27 C, 2.5 uA, IOUTP 1.1 V), and every least value of a corner occurs at 2.5 uA. The mirror nfet has its least margin of 75.6 mV at ss, -40 C and 7.5 uA, where VBC is lowest. The cascode has least room at 125 C and 7.5 uA with IOUTP at 1.1 V, which is why the source is held no higher than needed. The IREF pin spans 0.395 to 0.749 V over the nine corners and 2.5 to 7.5 uA, inside the 0.39 to 0.75 V of the port table. At every corner and current the cascode margin falls as IOUTP rises, and at IOUTP 0.3 V it is 0.21 to 0.74 V, so the low end of the output range leaves the cascode far more room than the top.

The check runs the schematic without mismatch. A 30-sample mismatch run made while the bias was designed (an ngspice deck outside the project, at tests/cases/sized_params.toml) showed a sigma of about 17 mV in the source margin at tt, -40 C and 2.5 uA, so about one part in ten would sit below 0.1 V there, and a sigma of about 10 mV in the 30 mV cascode margin at ss, 125 C and 7.5 uA. No project command measures these yet.

The rout bench biases its unit from dac4_bias. On the extracted cells of the sized unit, ``signoff run signoff/dac4.toml`` on the tree of commit f00d576 gives the least Rout over 0.3 to 1.1 V at Iref 5 uA below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - -40 C (MOhm)
     - 27 C (MOhm)
     - 125 C (MOhm)
   * - tt
     - 991.3
     - 629.5
     - 383.3
   * - ss
     - 1186.7
     - 634.7
     - 367.8
   * - ff
     - 898.0
     - 630.8
     - 396.9

The least is 367.8 MOhm at ss and 125 C, against the 20 MOhm limit. At the unit of the shipped cell parameter file, ``signoff sim signoff/dac4.toml rout --at iref=2.5u,5u,7.5u`` gave 89.5 MOhm at 7.5 uA in the same corner while the bias was designed.
