The dac4 benches
================

dac4 is measured against its specification by plain ngspice decks in benches/, run by ``signoff run`` on the capacitance-only extraction of the block. Every deck instantiates dac4 by name, feeds VDD and VDDD from the corner's supply, draws 5 uA out of IREF with a bench current source, and holds IOUTP and IOUTN with voltage sources, which are the only ammeters, because the extracted netlist has none inside a cell. Every operating point of a bench runs in one ngspice process, so that the model loading is paid once per run.

Rows without samples (rout and full_scale) must hold at each of the nine corners. Rows with samples (unit_sigma, inl and dnl) are judged on 40 Monte Carlo samples with fixed seeds at tt and -40 C, where gm/Id and therefore the unit sigma are highest.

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

Figures
-------

The table gives each row's figure at its worst corner from ``signoff run signoff/dac4.toml`` on the tree of commit de288a4, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 40

   * - Row
     - Limit
     - Figure
     - Where
   * - unit_sigma
     - at most 0.005
     - 0.00471
     - tt, -40 C, sigma/mean of 40 samples
   * - inl
     - at most 0.25 LSB
     - 0.0234 LSB
     - tt, -40 C, mean plus 3 sigma of 40 samples
   * - dnl
     - at most 0.25 LSB
     - 0.0127 LSB
     - tt, -40 C, mean plus 3 sigma of 40 samples
   * - full_scale
     - -2 to 2 %
     - -0.00068 %
     - ff, 125 C (-0.00039 to -0.00068 % over the nine corners)
   * - rout
     - at least 20 MOhm
     - 376.7 MOhm
     - ss, 125 C

The 40 samples of the same run, read from each sample's log:

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 21 21

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - irel
     - 0.99899
     - 0.00471
     - 0.98827
     - 1.00776
   * - inl_max_lsb
     - 0.0109
     - 0.0042
     - 0.0035
     - 0.0231
   * - dnl_max_lsb
     - 0.0075
     - 0.0017
     - 0.0050
     - 0.0116
   * - fs_err_pct
     - 0.015
     - 0.505
     - -0.910
     - 0.853
   * - lsb_ua
     - 5.0008
     - 0.0253
     - 4.9545
     - 5.0426

The unit sigma of 0.471 % stands 6 % inside its row. A 40-sample sigma has a spread of about 11 %, so ``signoff sim signoff/dac4.toml unit --corner tt_m40 --samples 300`` (not a sign-off) was run on the build of the same tree. It gave 0.426 %, or about 0.41 % for one unit after the 3 % of the mean of 15 is taken out, against 0.3997 % from ``allcal size unit``. The 40 fixed seeds of the sign-off therefore fall on the high side. The full-scale error spreads by 0.51 % under mismatch, mostly from the mismatch of the reference source against the units, and the row is judged at the corners without mismatch, where it is below 0.001 %.

Without mismatch every cell is the same, so the corner runs print an INL and DNL near 1e-10 LSB. Gradients across the array are not in the simulation at all. The Source array placement page scores them.

At every corner the static bench prints lsb_ua between 4.99995 and 4.99998 uA, which is the unit current of 5 uA that the reference documents ask for. It tracks Iref because the reference branch is a copy of one unit.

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
     - tests/faults/wide_unit.patch draws and netlists the four sub-devices of u7 1.5 times wider (W=8.16 um), then ``make array``
     - spec:dnl
     - 0.375 LSB (mean 0.361, sigma 0.0044)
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

These are from the same run on the tree of commit de288a4, and each fault was caught. The guard_ring_deleted figure comes from tests/test_guard_ring.py, and the fault was caught in the sign-off of CI on commit 8f13f8d (faults 6 of 6).

The wider sub-devices carry 1.43 units, not 1.5, because the current of the kit's pfet_01v8 does not scale exactly with W. A lone pair at VSG 1.26 V and VSD 0.6 V gives a ratio of 1.4306 at tt and 27 C. The DNL at code 8 is therefore 0.39 LSB on the schematic at tt and 27 C, against 1.5 / (15.5 / 15) - 1 = 0.452 LSB for an exact 1.5 (``test_wide_source_against_second_simulation`` in tests/test_static.py). The tiles of the patched array are all as tall as the wide one, so its grid and switching order differ from the design's. The patched layout passes DRC and LVS.

The open-drain script traces the nets of the GDS with klayout.db before and after the cut. It fails unless all four sub-devices of u5 reached the cascode of u5 before and none of them does after, while every other cell still reaches its own. Cutting one sub-device's via instead would open only a quarter of the cell, a full-scale error of 1.7 %, inside the row (review row R8).

The cascode-bypass fault is planted by tests/faults/cascode_bypass.patch but is not in the sign-off, because the rout row does not catch it. With every cascode of the switch tile shorted in both views, ``signoff sim signoff/dac4.toml rout`` gives 20.27 to 37.6 MOhm over the nine corners (20.27 MOhm at ff, 27 C), above the 20 MOhm of the row. The four L=8.38 um sub-devices of a cell give about 21 MOhm on their own at VSD 0.7 V, where one device of the whole width (W=21.76 um) gives 9.5 MOhm in a lone ngspice run at tt and 27 C. The "about 10 to 16 MOhm" of the plan was taken from one whole device. The fault stays on the pending list as ``allcal:fault:cascode-bypass``.
