The dac4 benches
================

dac4 is measured against its specification by plain ngspice decks in benches/, run by ``signoff run`` on the capacitance-only extraction of the block. Every deck instantiates dac4 by name, feeds VDD and VDDD from the corner's supply, draws 5 uA out of IREF with a bench current source, and holds IOUTP and IOUTN with voltage sources, which are the only ammeters, because the extracted netlist has none inside a cell. Every operating point of a bench runs in one ngspice process, so that the model loading is paid once per run.

Rows without samples (rout, rout_design, full_scale, fs_tracking, supply_constant and substrate) must hold at each of the nine corners. Rows with samples (unit_sigma, inl and dnl) are judged on 40 Monte Carlo samples with fixed seeds at tt and -40 C, where gm/Id and therefore the unit sigma are highest.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Bench
     - What it runs
     - Rows
   * - rout
     - u0 on IOUTP, IOUTP stepped from 0.3 to 1.1 V, Rout from a 1 Hz small-signal run at each step (the dac4 block page)
     - rout
   * - unit
     - one operating point with T8 high and every other input low, both outputs at 0.7 V
     - unit_sigma
   * - static
     - codes 0 to 15 in one process, then ``allcal bench static`` on its log
     - inl, dnl, full_scale
   * - substrate
     - full scale with 1 V of AC on VSS from 1 kHz to 100 MHz, beside an nfet_01v8 source with only its body on VSS
     - substrate
   * - supply
     - codes 0 to 15 with IOUTP at 0.3 V and IOUTN at 1.1 V, then the same with the outputs the other way round, in one process, then ``allcal bench supply`` on its log
     - supply_constant
   * - fstrack
     - codes 0 and 15 at Iref 2.5, 5 and 7.5 uA in one process, both outputs at 0.7 V, then ``allcal bench fstrack`` on its log
     - fs_tracking
   * - settle
     - code steps 0 to 15 and 15 to 0 into the kit's res_xhigh_po and cap_mim_m3_1, sized at each corner for 10 kOhm and 1 pF
     - settling (stretch)

Unit bench
----------

With T8 high, IOUTP carries u8 alone and IOUTN carries the other 14 units and the spare. benches/unit.sp prints both currents and

    irel = 15 I(IOUTP) / I(IOUTN)

which is u8 over the mean of the other 15 cells. u8 is kept out of the mean that it is divided by, because a mean that contains it would make the sigma look about 3 % better (review row m3). The mean of 15 cells also varies, so the spread of irel is that of one unit times the square root of 16/15, 3 % more than the unit alone.

Static bench
------------

benches/static.sp starts at code 0 with every input low and raises T0 to T(k-1) for code k, one input more at each operating point, with TSP low throughout. It prints iref_ua and ioutp_ua_code0 to ioutp_ua_code15. The post command ``allcal bench static``, which signoff runs after each run of the deck, reads that log and prints the figures against the end-point line:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Definition
     - Row
   * - lsb_ua
     - (I(15) - I(0)) / 15
     -
   * - inl_max_lsb
     - largest \|(I(k) - I(0)) / LSB - k\| over codes 0 to 15
     - inl
   * - dnl_max_lsb
     - largest \|(I(k) - I(k-1)) / LSB - 1\| over codes 1 to 15
     - dnl
   * - fs_err_pct
     - (I(15) - 15 Iref) / (15 Iref), in percent
     - full_scale

The command fails, and so voids the run, when a code is missing or printed twice, a value does not parse or is not finite, Iref is missing or not above zero, or I(15) is not above I(0). A current that falls from one code to the next is no error and shows as a DNL below -1.

To run a bench while you design, and read one run back, for example::

    signoff sim signoff/dac4.toml static --corner tt_27
    allcal bench static --log build/signoff/dac4.sim.static/spec/static/tt_27/run.log

Substrate bench
---------------

The reference documents place the P-type sources in their own n-well so that the substrate, which is VSS here, reaches the output current less than it would reach an N-type source. benches/substrate.sp measures that rule. dac4 runs at full scale (T0 to T14 high, TSP low) with IOUTP and IOUTN held at 0.7 V, and every supply, input and the reference current sit on the bench's ground, apart from VSS, which carries 1 V of AC. In the same deck an nfet_01v8 of the unit source's size (its sub-device W and L times the sub-device count, from build/dac4/unit_source.spice, which ``allcal build dac4`` writes) has its source, drain (0.7 V) and gate voltage on the bench's ground and only its body on VSS. The deck finds that gate voltage by secant steps on the log of the drain current until it carries 5 uA within 0.01 %. A diode-connected gate is not used, because it changes the nfet's figure at 100 MHz.

The AC sweep runs from 1 kHz to 100 MHz at 10 points a decade. Each figure is the relative current change per volt of VSS, \|dI/dVss\| / I, with I = 75 uA for the block's IOUTP and the nfet's own drain current. The deck prints

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ratio_min
     - least ratio of the nfet's figure to the block's over the sweep, judged by the substrate row (at least 10)
   * - ratio_min_hz
     - frequency of ratio_min
   * - nfet_rel_1k_per_v, block_rel_1k_per_v
     - both figures at 1 kHz, in /V
   * - nfet_rel_100meg_per_v, block_rel_100meg_per_v
     - both figures at 100 MHz, in /V
   * - gmbs_over_id
     - the nfet's gmbs over its drain current at the bench's operating point, in /V
   * - vgn_v, idn_ua, iout_ua
     - the nfet's gate voltage and current, and I(IOUTP)

Note that the extraction makes the n-well one node with VDD. The bench therefore sees the bias lines, the switch drivers and the wiring, but never coupling through the well junction. Without a capacitor on VBC the bias mirror, which VSS pulls on, moves the cascode gates of every cell, and the block fails the row at eight corners (MIM capacitor page, Size in dac4).

From ``signoff run signoff/dac4.toml`` on the tree of commit 506bf19, with the VBC capacitor of 1.1 pF:

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 14 14 17 17

   * - Corner
     - ratio_min
     - at (MHz)
     - nfet 1 kHz (/V)
     - block 1 kHz (/V)
     - nfet 100 MHz (/V)
     - block 100 MHz (/V)
   * - tt_m40
     - 15.97
     - 63
     - 4.100
     - 2.11e-4
     - 13.98
     - 0.848
   * - tt_27
     - 17.50
     - 63
     - 3.476
     - 1.65e-4
     - 13.98
     - 0.768
   * - tt_125
     - 30.27
     - 40
     - 2.846
     - 1.32e-4
     - 14.28
     - 0.427
   * - ss_m40
     - 15.04
     - 63
     - 4.086
     - 2.16e-4
     - 14.05
     - 0.906
   * - ss_27
     - 16.55
     - 63
     - 3.464
     - 1.67e-4
     - 14.05
     - 0.819
   * - ss_125
     - 20.93
     - 50
     - 2.837
     - 1.33e-4
     - 14.35
     - 0.650
   * - ff_m40
     - 17.08
     - 63
     - 4.114
     - 2.08e-4
     - 13.91
     - 0.787
   * - ff_27
     - 18.95
     - 63
     - 3.487
     - 1.63e-4
     - 13.90
     - 0.702
   * - ff_125
     - 49.63
     - 3.2
     - 2.854
     - 1.30e-4
     - 14.20
     - 0.184

At 1 kHz the nfet's figure is its body effect alone: it agrees with gmbs over Id within 0.04 % at every corner. The block is about 20,000 times less sensitive there. Its figure rises with frequency and the least ratio falls between 40 and 63 MHz at every corner but ff_125.

The tests in tests/test_substrate.py run the bench on the schematic of dac4 at tt and -40 C:

- ``test_nfet_figure_is_its_body_effect`` compares the nfet's 1 kHz figure with gmbs over Id within 10 % (4.0948 against 4.0961 /V). A terminal swapped with the body, or a factor of 2, falls outside.
- ``test_block_figure_at_1hz_against_two_operating_points`` runs the bench with its sweep started at 1 Hz and compares the block's figure with two operating points at VSS of -1 mV and +1 mV, within 10 % (1.8739e-5 against 1.8734e-5 /V).
- ``test_block_figure_against_two_operating_points`` makes the same comparison with the 1 kHz figure, as first planned, and is a listed miss (an expected failure). The block's current change grows ten times a decade from about 100 Hz, so at 1 kHz it is already about 6 times its DC value (1.12e-4 against 1.87e-5 /V). The 1 Hz test above stands for the DC hand check.

The deck computes ratio_min itself, so no post script is involved. ``test_ratio_min_is_the_least_printed`` checks that it is no larger than the ratios at either end of the sweep.

To run the bench while you design::

    signoff sim signoff/dac4.toml substrate --corner ss_m40

Supply bench
------------

Each cell steers its current to IOUTP or to IOUTN and never turns it off, so the current drawn from VDD must not change with the code. benches/supply.sp measures that rule. It starts at code 0 with IOUTP at 0.3 V and IOUTN at 1.1 V and raises T0 to T(k-1) for code k, as the static bench does, then sets every input low again, swaps the two output voltages and steps the 16 codes once more, so that one ngspice process holds all 32 operating points. TSP stays low. At each point the deck prints the VDD and VDDD currents and both output currents (idd_ua_low_code5 is the VDD current at code 5 with IOUTP low). The post command ``allcal bench supply`` reads that log and prints

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Figure
     - Definition
     - Row
   * - lsb_ua
     - the mean over both settings of (I(IOUTP, 15) - I(IOUTP, 0)) / 15
     -
   * - idd_min_ua, idd_max_ua
     - least and greatest VDD current over the 32 points, each with its code and setting on a comment line
     -
   * - idd_spread_lsb
     - (idd_max_ua - idd_min_ua) / LSB
     - supply_constant
   * - iddd_spread_ua
     - spread of the VDDD current over the 32 points, for information
     -

The command fails, and so voids the run, when any of the 128 currents is missing or printed twice, names a code outside 0 to 15 or a setting other than low and high, does not parse or is not finite, or when I(IOUTP) at code 15 is not above code 0 in either setting.

A steered cell keeps its current within its output resistance: moving it from an output at 0.3 V to one at 1.1 V changes it by 0.8 V over Rout, about 2 nA at 360 MOhm, or 0.0004 LSB. The deck therefore sets reltol to 1e-8 and abstol to 1 fA, because the default reltol of 1e-3 would let each operating point stop 90 nA (0.018 LSB) from its solution. A cell that is switched off instead of steered moves the VDD current by a whole LSB.

The figures from ``signoff run signoff/dac4.toml`` on the tree of commit dc45b36:

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 16 16

   * - Corner
     - Least VDD (uA)
     - Greatest VDD (uA)
     - LSB (uA)
     - Spread (LSB)
   * - tt_m40
     - 91.88886
     - 91.89159
     - 4.99993
     - 0.00055
   * - tt_27
     - 91.77245
     - 91.77688
     - 4.99988
     - 0.00089
   * - tt_125
     - 91.64527
     - 91.65287
     - 4.99976
     - 0.00152
   * - ss_m40
     - 91.86569
     - 91.86793
     - 4.99994
     - 0.00045
   * - ss_27
     - 91.75496
     - 91.75874
     - 4.99990
     - 0.00076
   * - ss_125
     - 91.63253
     - 91.63953
     - 4.99977
     - 0.00140
   * - ff_m40
     - 91.91176
     - 91.91513
     - 4.99991
     - 0.00067
   * - ff_27
     - 91.78992
     - 91.79508
     - 4.99986
     - 0.00103
   * - ff_125
     - 91.65824
     - 91.66651
     - 4.99975
     - 0.00165

At every corner the least VDD current is at code 0 with IOUTP at 0.3 V, where all 16 cells drive the output at 1.1 V, and the greatest is at code 0 with the outputs the other way round. The spread grows with temperature because Rout falls. The VDDD current, which the switch drivers draw only as leakage, spreads by at most 0.28 pA (ff_125).

``test_vdd_change_against_sixteen_cells`` in tests/test_supply.py is the second simulation of this figure. On the schematic of dac4 at tt and -40 C it moves both outputs from 0.3 to 1.1 V at code 0 and compares the change of the VDD current with 16 times the change of u8's current on the unit bench's operating point with IOUTP at the same two voltages, within 30 %. It read -2.581 nA against 16 x -0.1742 = -2.787 nA. ``test_cell_switched_off_gives_its_share_of_a_lsb`` runs the deck on the stand-in dac4 of ideal currents with u0 stopped when it should steer to IOUTN, and the spread equals the hand figure of 5.00 uA over an LSB of 76.17 / 15 uA, 0.98464 LSB.

To run the bench while you design::

    signoff sim signoff/dac4.toml supply --corner ff_125

Full-scale tracking bench
-------------------------

dac4's full scale must follow Iref over the whole range of the reference, 2.5 to 7.5 uA. benches/fstrack.sp holds both outputs at 0.7 V and, in one ngspice process, sets the reference source to 2.5, 5 and 7.5 uA in turn (alter), with every input low for code 0 and T0 to T14 high for code 15 at each current. It prints iref_ua_stepN, ioutp_ua_code0_stepN and ioutp_ua_code15_stepN for steps 1 to 3. The post command ``allcal bench fstrack`` prints, for each step in that order,

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - Definition
     - Row
   * - fs_err_pct
     - (I(15) - 15 Iref) / (15 Iref), in percent, as on the static bench
     - fs_tracking, all three values
   * - lsb_ua
     - (I(15) - I(0)) / 15
     -

The command fails when a step is missing, printed twice or beyond the third, a value does not parse or is not finite, or a step's Iref is not the one that the bench sets at that step, so that the three errors always stand in the order 2.5, 5 and 7.5 uA, in the log and in spec/values.csv.

Note that the reference branch is a copy of a unit, a source and a cascode of the unit's sizes with the cascode's drain on VBP. Every unit source therefore copies the reference at the same gate and cascode voltages, and the ratio holds even where the bias loses a saturation margin at one end of the range. This row alone cannot see such a loss. ``allcal check bias`` watches the margins of the bias cell at 2.5, 5 and 7.5 uA over the corners (the Bias page).

The errors from ``signoff run signoff/dac4.toml`` on the tree of commit dc45b36, in percent:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Iref 2.5 uA
     - Iref 5 uA
     - Iref 7.5 uA
   * - tt_m40
     - -0.00046
     - -0.00067
     - -0.00099
   * - tt_27
     - -0.00026
     - -0.00042
     - -0.00065
   * - tt_125
     - -0.00043
     - -0.00062
     - -0.00070
   * - ss_m40
     - -0.00043
     - -0.00065
     - -0.00108
   * - ss_27
     - -0.00025
     - -0.00041
     - -0.00069
   * - ss_125
     - -0.00063
     - -0.00054
     - -0.00061
   * - ff_m40
     - -0.00049
     - -0.00070
     - -0.00098
   * - ff_27
     - -0.00027
     - -0.00045
     - -0.00066
   * - ff_125
     - -0.00016
     - -0.00070
     - -0.00092

The worst is -0.00108 % at ss_m40 and 7.5 uA, against a bound of ±2 %. The LSB at the three currents was 2.49996 to 2.49999, 4.99994 to 4.99998 and 7.49991 to 7.49995 uA over the corners.

``test_5ua_figure_against_the_static_bench`` in tests/test_tracking.py runs this deck and the static bench on the schematic of dac4 at ss and 125 C, and the 5 uA error must equal the static bench's fs_err_pct within 0.001 percentage points (-0.000179 against -0.000173 %). The arithmetic is checked by hand in ``test_figures_by_hand`` and on the stand-in dac4, whose full scale of 76.17 uA does not follow Iref, in ``test_deck_steps_iref_and_both_codes``.

To run the bench while you design::

    signoff sim signoff/dac4.toml fstrack --corner ss_m40

Settling bench
--------------

The specification asks that the output settle within 50 ns to 0.5 LSB into 10 kOhm and 1 pF. This is a stretch row: signoff prints it and it gates nothing. benches/settle.sp loads IOUTP with the kit's res_xhigh_po (W = 1.41 um, its body on ground) to ground in parallel with a cap_mim_m3_1 to ground, and IOUTN with the same pair. TSP stays low, and T0 to T14 step together from bench pulse sources with 100 ps edges: up from code 0 to 15 at 10 ns and back down at 160 ns.

**The load at each corner.** The kit's resistor and capacitor move with the corner. At ss and -40 C the first size reads 11.42 kOhm and 1.123 pF, which alone would take the settling to about 52 ns (review row m4). The deck therefore sizes its load in the same run. A replica resistor of the same size carries 0.75 V, the full-scale output, and a replica capacitor carries 1 V of AC at 1 MHz. The deck scales the resistor's length by 10 kOhm over its reading and the capacitor's side by the square root of 1 pF over its reading (alterparam, then reset), until both read within 0.1 %. It takes at most eight passes. In the run below six corners read within 0.1 % after one resize and three after two. The deck prints r_load_kohm and c_load_pf, and prints no settling figure unless both are within 1 %.

**The figure.** The deck reads IOUTP at 159.9 ns and at 309.9 ns as the final values of the two edges. t_rise_ns and t_fall_ns run from the midpoint of each input edge (10.05 and 160.05 ns) to the last time that IOUTP crosses 25 mV from its final value, which is 0.5 LSB (2.5 uA) through 10 kOhm. t_settle_ns is the slower of the two. The deck also prints no figure unless full scale ends between 0.7 and 0.8 V (75 uA through 10 kOhm) and code 0 ends within 25 mV of ground, so that a block that does not work cannot print a plausible time.

**Start.** The resistor model's voltage term turns its body resistance negative near 50 V across it. From a cold start the operating point of the extracted block landed there, with IOUTP at -1520 V at tt and 27 C, and the deck printed 149.6 ns. A ``.nodeset`` of IOUTP at 0 V and IOUTN at 0.8 V starts every operating point near the true one.

**Time step.** The transient runs with at most 10 ps between points. The edges on the extraction at tt and 27 C, with the deck that ``signoff sim signoff/dac4.toml settle --corner tt_27`` wrote from benches/settle.sp as it stands in commit 9166cf0, run again with ``ngspice -b`` at each step. Every run on this page used the dac4 in build/dac4 that ``make verify`` signed off on the tree of commit 9166cf0:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Largest step
     - t_rise_ns
     - t_fall_ns
     - Change from the step twice as long
   * - 20 ps
     - 35.7441
     - 35.4973
     -
   * - 10 ps
     - 35.7432
     - 35.4990
     - 0.0008 ns
   * - 5 ps
     - 35.7429
     - 35.4994
     - 0.0003 ns
   * - 2.5 ps
     - 35.7431
     - 35.4995
     - 0.0002 ns

Halving the chosen 10 ps moves the figure by 0.0003 ns, far inside the 0.1 ns that the plan allows. ``signoff sim signoff/dac4.toml settle --corner tt_27`` took 54 s of wall time on one core, its extraction of dac4 included.

The figures of ``signoff run signoff/dac4.toml`` in ``make verify`` on the tree of commit 9166cf0, which ended in SIGNOFF PASS, on the extraction of dac4:

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - r_load_kohm
     - c_load_pf
     - t_rise_ns
     - t_fall_ns
     - t_settle_ns
   * - tt_m40
     - 9.9998
     - 0.99999
     - 35.717
     - 35.496
     - 35.717
   * - tt_27
     - 9.9998
     - 0.99999
     - 35.743
     - 35.499
     - 35.743
   * - tt_125
     - 10.000
     - 0.99999
     - 36.219
     - 35.548
     - 36.219
   * - ss_m40
     - 10.000
     - 1.0000
     - 35.699
     - 35.538
     - 35.699
   * - ss_27
     - 10.000
     - 1.0000
     - 35.720
     - 35.539
     - 35.720
   * - ss_125
     - 10.000
     - 1.0000
     - 35.872
     - 35.556
     - 35.872
   * - ff_m40
     - 9.9953
     - 0.9997
     - 35.721
     - 35.428
     - 35.721
   * - ff_27
     - 9.9948
     - 0.9997
     - 35.764
     - 35.433
     - 35.764
   * - ff_125
     - 9.9985
     - 0.9997
     - 36.741
     - 35.537
     - 36.741

The settling row is met at every corner. The worst is 36.74 ns at ff and 125 C, 13.3 ns inside the 50 ns of the row.

**Hand check.** An RC load settles a full-scale step to 1/30 of its size in ln(30) time constants, 34.0 ns for 10 kOhm and 1 pF. The same deck at tt and 27 C with an ideal 10 kOhm and 1 pF in place of the kit's three resistors and three capacitors (the substitution of ``ideal_load`` in tests/test_settle.py, applied to the deck that signoff wrote, run with ``ngspice -b``) gave 35.78 ns on the rising edge and 35.44 ns on the falling edge, 5.2 % above 34.0 ns. The kit's load gave 35.74 ns there, 0.1 % from the ideal one. The 1.8 ns above the hand figure is the block's own output capacitance, about 33 to 43 fF in the table below, which adds 3 to 4 % to the 1 pF.

**The slower edge.** The rising edge is the slower one at every corner, by 0.16 ns at ss and -40 C up to 1.20 ns at ff and 125 C. On the way up the 15 cells that switched to IOUTP hang on it through their switches. While IOUTP is low each switch is saturated and shields its cell's inner node, the cascode's drain, from IOUTP. Near the top of the swing the switch enters triode and the inner node follows IOUTP, so the last part of the rise also charges the 15 inner nodes. On the way down those cells have moved to IOUTN, and IOUTP sees only the drains of switches that are off. benches/cout.sp reads the capacitance into IOUTP at 10 MHz with every input low (code 0) and with T0 to T14 high (code 15). It is run through a configuration that includes signoff/dac4.limits.toml and lists dac4 with parasitics "c" and this bench, by ``signoff sim CONFIG cout --corner tt_27,ff_125`` with benches/cout.sp as it stands in commit 9166cf0, in fF:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - code 0, 0.05 V
     - code 0, 0.375 V
     - code 0, 0.7 V
     - code 15, 0.05 V
     - code 15, 0.375 V
     - code 15, 0.7 V
   * - tt_27
     - 32.2
     - 33.0
     - 33.9
     - 38.5
     - 39.9
     - 43.2
   * - ff_125
     - 31.6
     - 32.3
     - 33.2
     - 40.1
     - 42.6
     - 115.7

An operating point of the same netlists with T0 to T14 high (a run of its own, not committed) puts u0's inner node at 0.883, 0.919 and 0.957 V at tt and 27 C with IOUTP at 0.05, 0.375 and 0.7 V: the switch stays saturated over the whole swing, and the capacitance grows by 11 fF only. At ff and 125 C the switch's threshold is lower, and the inner node sits at 0.648, 0.694 and 0.780 V. At 0.7 V the switch has only 80 mV across it and is in triode, and the capacitance at code 15 reaches 116 fF. That is why the hot fast corner settles slowest.

``test_block_against_an_ideal_load`` in tests/test_settle.py repeats the hand check on the schematic of dac4 at tt and 27 C: 34.52 ns with the ideal load and 34.49 ns with the kit's, each within 10 % of its reference. ``test_standin_against_the_rc_formula`` runs the deck on a stand-in dac4 of ideal current steps into the ideal load, where both edges must give 10 ns times ln(0.7617 V / 25 mV) = 34.167 ns within 0.05 ns. ``test_load_sized_at_the_high_resistor_and_capacitor_corner`` runs it at the kit's hh section and -40 C, where the load must be resized to 10 kOhm and 1 pF within 0.1 % and the stand-in must settle as the formula gives for the load that the deck read. ``test_no_figure_past_the_end_value_guards`` puts the stand-in's end values just inside and just past each guard (0.7 V, 0.8 V and 25 mV), and ``test_output_capacitance_study_reads_a_known_capacitor`` runs benches/cout.sp on the stand-in with 25 fF on IOUTP.

To run the bench while you design::

    signoff sim signoff/dac4.toml settle --corner ff_125

The 500-sample Monte Carlo
--------------------------

The sign-off judges unit_sigma, inl and dnl on 40 samples. ``make mc-long`` runs the unit and static benches on 500 samples at tt and -40, 27 and 125 C on what is built, with ``signoff sim ... --samples 500`` over all cores, and writes the statistics to the page The 500-sample Monte Carlo. For each corner and figure the page gives the mean, the sigma with its 95 % chi-square interval, the statistic that the row judges from all 500 samples, how many samples lie outside the row's bounds, and how many of the disjoint sets of 40 samples would fail the row. It also gives the unit sigma from every cell: the 15 steps of each sample's static run about that sample's own mean step, 7,500 values a corner, against the sizing's prediction. The report writer is ``python3 -m allcal report mc-long``. Build first (``make build``), then run::

    make mc-long                  # all cores
    make mc-long MC_JOBS=4        # fewer cores

The run on the tree of commit 7d42600 took 796 s on 6 cores. Samples 1 to 40 of that run are the sign-off's own 40: the first set of 40 gives irel's sigma/mean as 0.004208, the figure of the unit_sigma row in the sign-off on the same build. The other 460 samples are new draws. Over all 500 samples irel's sigma/mean is 0.3727 % at tt and -40 C, and the unit sigma from every cell is 0.3652 % (95 % interval 0.3593 to 0.3714 %) against the sizing's 0.3697 %. The 12 sets of 40 give 0.314 to 0.421 %, so the sign-off's 40 samples are the highest of the 12 and none fails the row.

``tests/test_mc_long.py`` checks the report writer on three committed sample logs in tests/cases/mc_long (written by make_logs.py there): the mean, sigma and interval against a hand calculation with chi-square quantiles from a printed table, the unit sigma from every cell against the sum of squares worked out by hand, a sample outside the inl, dnl and full_scale rows counted, each bound just past and just inside, the least and greatest samples in both orders, sets of 40 in both orders, and nine missing or garbled inputs, each of which must stop the report and leave the old page.

Figures
-------

The table gives each row's figure at its worst corner from ``signoff run signoff/dac4.toml`` on the tree of commit 9166cf0, run by ``make verify``. It ended in SIGNOFF PASS. The rows that the runs on 780ac02 and 506bf19 also measured gave the same figures there; the settling row was first measured on 9166cf0.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Row
     - Limit
     - Figure
     - Where
   * - unit_sigma
     - at most 0.005
     - 0.00421
     - tt, -40 C, sigma/mean of 40 samples
   * - inl
     - at most 0.25 LSB
     - 0.0208 LSB
     - tt, -40 C, mean plus 3 sigma of 40 samples
   * - dnl
     - at most 0.25 LSB
     - 0.0126 LSB
     - tt, -40 C, mean plus 3 sigma of 40 samples
   * - full_scale
     - -2 to 2 %
     - -0.00070 %
     - ff, -40 C (-0.00041 to -0.00070 % over the nine corners)
   * - rout
     - at least 20 MOhm
     - 358.8 MOhm
     - ss, 125 C
   * - rout_design
     - at least 200 MOhm
     - 358.8 MOhm
     - ss, 125 C
   * - fs_tracking
     - -2 to 2 % at each Iref
     - -0.00108 %
     - ss, -40 C, Iref 7.5 uA (-0.00016 to -0.00108 % over the 27 values)
   * - supply_constant
     - at most 0.05 LSB
     - 0.00165 LSB
     - ff, 125 C (0.00045 to 0.00165 LSB over the nine corners)
   * - substrate
     - at least 10
     - 15.04
     - ss, -40 C, at 63 MHz
   * - area
     - at most 20000 um2
     - 16312 um2
     - the bounding box of dac4
   * - settling (stretch)
     - at most 50 ns
     - 36.74 ns
     - ff, 125 C (35.70 to 36.74 ns over the nine corners)

The 40 samples of the run on 506bf19, read from each sample's log:

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 21 21

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - irel
     - 1.00078
     - 0.00421
     - 0.99135
     - 1.01002
   * - inl_max_lsb
     - 0.0100
     - 0.0036
     - 0.0043
     - 0.0216
   * - dnl_max_lsb
     - 0.0072
     - 0.0018
     - 0.0041
     - 0.0124
   * - fs_err_pct
     - -0.003
     - 0.401
     - -0.766
     - 0.852
   * - lsb_ua
     - 4.9998
     - 0.0201
     - 4.9617
     - 5.0426

The sign-off flow sizes the unit for 0.37 % (``make unit``: W = 23.56 um, L = 9.05 um in 4 sub-devices, 213.2 um2 of gate against 182.3 um2 at 0.4 %). ``allcal size unit`` predicts irel's sigma as 0.3818 %, and a chance of 0.4 % that a 40-sample estimate exceeds the row. The 40 fixed samples gave 0.421 %, 16 % inside the row. On the unit sized for 0.4 % (predicted irel 0.4128 %, a failing chance of 3.0 % at that sigma), the 40 fixed samples of the tree of commit de288a4 gave 0.471 %, and ``signoff sim signoff/dac4.toml unit --corner tt_m40 --samples 300`` gave 0.426 %, at which 5.8 % of 40-sample estimates would exceed the row. Every layout change renumbers the extracted devices and so redraws the samples, which is why the sign-off flow keeps this margin (review row N1). The full-scale error spreads by 0.40 % under mismatch, mostly from the mismatch of the reference source against the units, and the row is judged at the corners without mismatch, where it is below 0.001 %.

Without mismatch every cell is the same, so the corner runs print an INL and DNL near 1e-10 LSB. Gradients across the array are not in the simulation at all. The Source array placement page scores them.

At every corner the static bench prints lsb_ua between 4.99994 and 4.99998 uA, which is the unit current of 5 uA that the reference documents ask for. It tracks Iref because the reference branch is a copy of one unit.

Faults
------

signoff plants each fault in a copy of the project and its build, and the named row must fail there.

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 28

   * - Fault
     - Planted as
     - Must fail
     - Figure under the fault
   * - wide_unit
     - tests/faults/wide_unit.patch draws and netlists the four sub-devices of u7 1.5 times wider, then ``make array``
     - spec:dnl
     - 0.391 LSB
   * - cascode_bypass
     - tests/faults/cascode_bypass.patch shorts the cascode of the switch tile in both views, so every cell loses it, then ``make array``
     - spec:rout_design
     - 14.40 MOhm at ff, 27 C (14.40 to 25.59 MOhm over the nine corners)
   * - vbc_capacitor
     - tests/faults/vbc_capacitor.patch draws and netlists dac4 without its VBC capacitor, then ``make array``
     - spec:substrate
     - 6.18 at ss, -40 C (6.18 to 11.98 over the nine corners, eight below 10)
   * - single_switch
     - tests/faults/single_switch.patch draws and netlists a switch tile of its own at u0's site, whose IOUTN switch has its gate on VDDD, so that u0 stops instead of steering to IOUTN, then ``make array``
     - spec:supply_constant
     - 1.00076 LSB at tt, 27 C (0.9686 to 1.0008 LSB over the nine corners)
   * - open_drain_lvs
     - tests/faults/open_drain.py removes the route of u5's drain bus in the top cell of the built GDS
     - lvs:dac4
     - two unmatched nets of the layout
   * - open_drain_full_scale
     - the same script
     - spec:full_scale
     - -6.67 % at every corner
   * - fit_halved
     - tests/faults/fit_halved.patch halves the constants of fit-mismatch (README, Checking the sigma)
     - ``allcal check sigma``
     - check sigma: FAIL
   * - guard_ring_deleted
     - tests/faults/guard_ring.py removes the guard ring from the built GDS (Source array, Guard ring check)
     - ``allcal check guard-ring``
     - check guard-ring: FAIL, with ring_closed 1, device_outside_ring 112 and met1_not_closed 1

These are from ``make verify`` on the tree of commit 780ac02, where each of the nine faults was caught, and the eight older faults gave the same figures as in the run on 506bf19. The guard_ring_deleted figure comes from tests/test_guard_ring.py.

The wider sub-devices carry 1.43 units, not 1.5, because the current of the kit's pfet_01v8 does not scale exactly with W. A lone pair at VSG 1.26 V and VSD 0.6 V gives a ratio of 1.4306 at tt and 27 C. The DNL at code 8 is therefore 0.39 LSB on the schematic at tt and 27 C, against 1.5 / (15.5 / 15) - 1 = 0.452 LSB for an exact 1.5 (``test_wide_source_against_second_simulation`` in tests/test_static.py). The tiles of the patched array are all as tall as the wide one, so its grid and switching order differ from the design's. The patched layout passes DRC and LVS.

dac4 places one switch tile 17 times, so a patch to that tile would stop every cell at once and would only show that 15 LSB trips a 0.05 LSB row (review row n3). The single_switch patch therefore draws a second tile, dac4_sw_stop, and places it at u0 alone. Its met2 gate line lands on the VDDD rail in place of the driver's TBB output, so the layout and the netlist agree and the patched dac4 passes DRC and LVS (``signoff run signoff/dac4.toml --only drc,lvs`` on the patched tree of commit 2ea9e5f). With T0 high u0 steers to IOUTP as before. With T0 low both of its switches are off, so at code 0 of each output setting the VDD current is one unit lower than at every other code. At ff_125 the stopped cell still leaks about 0.17 uA, which gives the least figure.

The open-drain script traces the nets of the GDS with klayout.db before and after the cut. It fails unless all four sub-devices of u5 reached the cascode of u5 before and none of them does after, while every other cell still reaches its own. Cutting one sub-device's via instead would open only a quarter of the cell, a full-scale error of 1.7 %, inside the row (review row R8).

The cascode-bypass fault is judged by the rout_design row, because the rout row alone does not catch bypassed cascodes. On the unit sized for 0.4 %, ``signoff sim signoff/dac4.toml rout`` on the patched build of the tree of commit de288a4 gave 20.27 to 37.6 MOhm over the nine corners (20.27 MOhm at ff, 27 C), above the 20 MOhm of the rout row. The four L=8.38 um sub-devices of a cell give about 21 MOhm on their own at VSD 0.7 V, where one device of the whole width (W=21.76 um) gives 9.5 MOhm in a lone ngspice run at tt and 27 C. On the unit sized for 0.37 % the bypassed cells reach only 14.40 MOhm at ff, 27 C, so the rout row would also fail there, but how far the sources alone reach depends on their size, and the rout_design row at 200 MOhm stands clear of both.

Without the VBC capacitor the patched layout keeps the VBC line over the bias and passes DRC and LVS, so only the substrate row sees the fault.
