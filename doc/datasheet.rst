The dac4 datasheet
==================

The datasheet describes dac4 as its users see it: the ports, every row of the specification with its worst figure and margin, the static characteristics, full-scale tracking, supply current and output resistance over the nine corners, and the layout. Nothing in it is typed by hand. Every figure is read from the sign-off report and the bench logs that ``signoff run`` leaves beside it, and the layout picture is drawn from the built GDS.

Making the datasheet
--------------------

The datasheet is made from a finished sign-off run, so you run the sign-off first and then the datasheet, from the project's root and on the same tree::

    signoff run signoff/dac4.toml
    allcal datasheet dac4

The sign-off takes several minutes. It ends with SIGNOFF OPEN while a row of dac4 stands on the pending list, and with SIGNOFF PASS once none does. ``make datasheet`` runs the second command, and ``make check`` runs it after ``allcal verify dac4``, which holds the sign-off. The datasheet takes a few seconds. It prints each file it reads and each picture it draws, and ends with the files it wrote:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File in build/views
     - Contents
   * - dac4_datasheet.md
     - the datasheet, with its tables and the pictures below by relative name
   * - dac4_inl_dnl.png
     - INL and DNL against code at the worst corner of the inl row
   * - dac4_rout.png
     - Rout against the IOUTP voltage at each of the nine corners
   * - dac4_unit_current.png
     - the unit current (the LSB of the static bench) at each corner, with Iref
   * - dac4_fs_tracking.png
     - the full-scale error against Iref (2.5, 5 and 7.5 uA) at each of the nine corners
   * - dac4_layout.png
     - the layout drawn by KLayout, with the source array, the switch row, the bias and the MIM capacitor named

Every input has its own option, so you can make a datasheet from another run or build:

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Option
     - Default
     - What it names
   * - ``--report``
     - build/signoff/dac4/report.json
     - the sign-off report. spec/values.csv and the bench logs are read from the spec folder beside it
   * - ``--limits``
     - signoff/dac4.limits.toml
     - the specification, for each row's words, limits, samples and statistic, and the nine corners
   * - ``--pending``
     - signoff/pending
     - the pending list
   * - ``--layout``
     - build/dac4/dac4.gds
     - the layout, whose top cell must be dac4
   * - ``--out``
     - build/views
     - the folder that receives the datasheet and its pictures

The datasheet replaces only its own six files in that folder and leaves every other file there as it is.

Reading the datasheet
---------------------

The port table repeats the port table of the views (name, direction, symbol side, layer and function) and adds the edge of the layout outline that each port reaches, read from the metal under the port's label in the top cell. The symbol side is where the pin sits on the xschem symbol, which keeps inputs on the left and outputs on the right. It is not where the port leaves the layout, so use the layout edge column when you place the block.

The specification table has one line for every [[spec]] row of the specification, in its order:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Contents
   * - Limit
     - the row's min and max in its unit
   * - Figure
     - the report's figure for the row, which is its worst value
   * - Where
     - the corner, or the corner and statistic, of the line in spec/values.csv that holds that figure
   * - Margin
     - the distance of the figure inside the nearer limit, in the row's unit and in percent of that limit. A row that fails shows a negative margin
   * - Monte Carlo
     - the statistic and sample count of a row measured on mismatch samples
   * - Status
     - met, open with the reason of its pending row, or for a stretch row met or missed (it gates nothing), or not measured where no bench measured it

The margin of a row with both limits is taken to the nearer one. For example, a full-scale error of -0.00068 % against -2 to 2 % has a margin of 1.99932 %, which is 99.97 % of the -2 % limit.

The INL and DNL picture shows every Monte Carlo sample at the worst corner of the inl row in grey, against the end-point line of each sample, and draws the sample with the largest \|INL\| in red. The text above the picture names that sample and the code at which its \|INL\| is largest. A row without samples would show the one nominal run at its worst corner instead.

The Rout picture draws the 17 points that the rout bench prints from 0.3 to 1.1 V at each corner, on a log scale, with the minimum of every row that the rout bench's figure serves (rout and rout_design). The table under it gives the output current and the least Rout at each corner. The static table gives the LSB, Iref, full-scale error, largest \|INL\| and largest \|DNL\| of the nominal run at each corner. These runs have no mismatch, so their INL and DNL are near zero.

The full-scale tracking section is read from the fstrack bench, which sets Iref to 2.5, 5 and 7.5 uA in turn and measures I(IOUTP) at codes 0 and 15 with both outputs at 0.7 V. The picture draws the full-scale error, (I(15) - 15 Iref) / (15 Iref), against Iref with one line per corner, coloured by process as in the Rout picture. The limits of the fs_tracking row (-2 to 2 % at every Iref) are drawn as dash-dot lines only when they lie within ten times the largest \|error\|. Otherwise the plot is scaled to the figures and the limit is written in its lower left corner, because lines at 2 % would press errors of about 0.001 % flat onto the axis. The text above the picture gives the limit and the largest \|error\| with its corner and Iref. The table under it gives the error and the LSB, (I(15) - I(0)) / 15, at each Iref and corner.

The supply current section is read from the supply bench, which steps codes 0 to 15 with IOUTP at 0.3 V and IOUTN at 1.1 V (the low setting), then again with the outputs the other way round (the high setting), and measures the VDD current at each of the 32 points. Because every cell steers its current to one output or the other, the VDD current should stay constant. The table has one line per corner:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Column
     - Contents
   * - Least VDD current, Greatest VDD current
     - the least and greatest of the 32 currents, in uA
   * - Least at, Greatest at
     - the code and setting of that current, for example code 0, low
   * - Spread (uA)
     - greatest less least
   * - Spread (LSB)
     - the spread over the LSB of the same run, which is the mean over both settings of (I(IOUTP) at code 15 - I(IOUTP) at code 0) / 15. The supply_constant row allows at most 0.05 LSB

The figures of both sections are worked out again from each log with the functions of the post commands (``allcal bench fstrack`` and ``allcal bench supply``). At every corner they must agree with the lines of the fs_tracking or supply_constant row in spec/values.csv, in number, in order (Iref 2.5, 5 and 7.5 uA for fs_tracking) and in value within a relative 1e-8. The post commands print ten significant digits, so a rounding of up to 5e-10 passes and any other difference stops the command.

The open items table lists every row of the pending list in plain words with its reason. A key such as dac4:spec:fs_tracking* reads as specification row fs_tracking, and allcal:bench:settle as bench settle.

Under every table and picture stands the run that made it: the date of the report (the time at which report.json was written, in UTC, because the report holds no date) and the commit of the work tree when the datasheet was made. When git status lists uncommitted changes, the line says so. Outside a git work tree, it says that no commit is named. The commit is that of the tree at the time of ``allcal datasheet``, so you should make the datasheet on the tree that was signed off.

Figures
-------

The figures below are from ``signoff run signoff/dac4.toml`` on the tree of commit 50b8fa3, which ended in SIGNOFF OPEN, and ``allcal datasheet dac4`` on the tree of commit 6cfdbc1, which adds only the datasheet command and its tests to 50b8fa3.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20 24

   * - Row
     - Limit
     - Figure
     - Where
     - Margin
   * - unit_sigma
     - at most 0.005
     - 0.00471022
     - tt_m40, sigma/mean of 40 samples
     - 0.000289776 (5.796 %)
   * - inl
     - at most 0.25 LSB
     - 0.0234315 LSB
     - tt_m40, 3sigma of 40 samples
     - 0.226569 LSB (90.63 %)
   * - dnl
     - at most 0.25 LSB
     - 0.0126701 LSB
     - tt_m40, 3sigma of 40 samples
     - 0.23733 LSB (94.93 %)
   * - rout
     - at least 20 MOhm
     - 376.654 MOhm
     - ss_125
     - 356.654 MOhm (1783 %)
   * - rout_design
     - at least 200 MOhm
     - 376.654 MOhm
     - ss_125
     - 176.654 MOhm (88.33 %)
   * - full_scale
     - -2 to 2 %
     - -0.000680255 %
     - ff_125
     - 1.99932 % (99.97 %)
   * - area
     - at most 20000 um2
     - 14653.4 um2
     - the bounding box of dac4
     - 5346.62 um2 (26.73 %)

In that run the rows fs_tracking, supply_constant and substrate were open because their benches were not built yet, and the stretch row settling was not measured. Of the 40 samples at tt_m40, sample 2 has the largest \|INL\|, 0.02308 LSB at code 4. The LSB of the nominal runs lies between 4.999945 uA (ff_125) and 4.999979 uA (ss_27), against 5 uA of Iref.

The fstrack and supply benches first ran in ``signoff run signoff/dac4.toml`` on the tree of commit dc45b36. Both rows were met at every corner, and the run ended in SIGNOFF FAIL only because the pending rows dac4:spec:fs_tracking* and dac4:spec:supply_constant* were left with nothing to fail under them. Commit 76c55de removes those two rows from signoff/pending. ``allcal datasheet dac4`` on the report of that run gives:

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20 24

   * - Row
     - Limit
     - Figure
     - Where
     - Margin
   * - fs_tracking
     - -2 to 2 %
     - -0.00107815 %
     - ss_m40, at Iref 7.5 uA
     - 1.99892 % (99.95 %)
   * - supply_constant
     - at most 0.05 LSB
     - 0.00165338 LSB
     - ff_125
     - 0.0483466 LSB (96.69 %)

The full-scale error of that run lies between -0.00016 % (ff_125 at 2.5 uA) and -0.00108 % (ss_m40 at 7.5 uA), and at every corner but ss_125 its magnitude grows with Iref. The LSB follows Iref to within 0.0015 % at every step. The VDD current is about 91.6 to 91.9 uA. At every corner its least value is at code 0 in the low setting and its greatest at code 0 in the high setting, and the spread lies between 0.00224 uA (0.00045 LSB, ss_m40) and 0.00827 uA (0.00165 LSB, ff_125).

When the command stops
----------------------

The command stops with one line (``allcal: error: FILE: problem``) and exit 2, and writes nothing, on any of the following:

- a report that is missing, is not JSON or lacks the keys of a sign-off report (version, name, top, verdict, release, not_run, figures and checks)
- a report without the spec check, or a spec item without its name, status or text
- a [[spec]] row that the report does not hold. A stretch row is held when the spec check's notes name it as met, missed or not measured
- a row that the report marks as met without its figure
- a figure that is not a finite number, in the report, in spec/values.csv or in a bench log
- a report figure that matches no line of its row in spec/values.csv, or that is not the worst of those lines
- a missing static log at any of the nine corners or any Monte Carlo sample, a missing rout log, or a log without its printed lines (every code, Iref, the Rout points and Iout)
- a missing fstrack or supply log at any of the nine corners, or one that ``allcal bench fstrack`` or ``allcal bench supply`` would refuse (a line missing or printed twice, a value that does not parse, an Iref other than the step's, or an I(IOUTP) at code 15 that is not above code 0)
- an fstrack or supply log whose figures differ from the fs_tracking or supply_constant lines of spec/values.csv at its corner, in number, order or value
- a specification without the row inl, fs_tracking or supply_constant
- a missing or unreadable specification, pending list or layout, a pending row without a reason, and a layout whose dac4 lacks the array, the bias, the MIM capacitor, the 17 switch tiles or a port label

Everything is drawn in a temporary folder first and copied into ``--out`` only when every input has been read and every picture drawn.
