Design review
=============

This page holds the findings of the design review of the first plan, each with the change it made to the Allcal architecture and the test or run that covers it. The failing cases were worked from the kit's models, with short ngspice runs where a figure was in doubt. Where the covering test is not built yet, the row names the key in the pending list that stands for it, so you can follow it there.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Rows with samples are judged at tt and -40 C, the first typical corner of the locked list, where gm/Id is 8.9 /V. A source sized for 0.4 % with 2/Vov = 8 /V has 137 um2 and a real sigma of 0.45 % there, so about 1 seed set in 11 gives a 40-sample estimate above 0.5 %.
     - serious
     - size unit takes gm/Id at -40 C from fit.json for the Pelgrom term, which gives about 172 um2. The sigma check runs at the same corner.
     - A sizing test against a hand calculation at -40 C, and ``allcal check sigma`` at tt and -40 C. Not built yet (pending rows ``allcal:command:size-unit`` and ``allcal:check:sigma``).
   * - R2
     - The unit bench read every cell at code 15 at one operating point. The extracted netlist has no ammeter inside a cell, so the current of cell 8 reaches no port and unit.irel cannot be printed.
     - serious
     - The bench steps through 17 patterns, each with one input high, and reads I(IOUTP) in every step. irel is cell 8 over the mean of the other 15.
     - The unit bench on the extracted dac4, with a test of its post script against a hand calculation. Not built yet (pending rows ``allcal:bench:unit`` and ``dac4:spec:unit_sigma*``).
   * - R3
     - ``set rndseed=7`` in the ``.control`` block takes effect after the kit has drawn the mismatch, so the same deck gave 0.378 % on one run and 0.363 % on another. fit.json, unit.json, the GDS and the LEF would change with every run.
     - serious
     - Every deck of the project sets ``.option seed`` in the netlist itself.
     - ``test_same_seed_same_file`` in tests/test_fit.py runs fit-mismatch twice with seed 7 and requires byte-identical fit.json files, and once with seed 8 and requires other constants. The sigma check of size unit, the other own Monte Carlo deck, is not built yet (pending row ``allcal:check:sigma``).
   * - R4
     - views took the sign-off report as input, but the [[rebuilt]] check of the committed views runs inside that same sign-off, which empties its build folder first. CI would fail on the first change that brings in views.
     - serious
     - Symbol, LEF and Verilog are made from build/dac4 before sign-off and are the only [[rebuilt]] views. The datasheet is made after sign-off from its report and stays out of [[rebuilt]].
     - The [[rebuilt]] entries in ``signoff run``, and a datasheet test that must fail when the report is missing. Not built yet (pending row ``allcal:command:views-dac4``).
   * - R5
     - The placement, guard ring and sigma checks existed only inside ``allcal verify``, which starts ``signoff run``. Used as [[fault]] commands, they would start sign-off within sign-off without end. verify also ended on the signoff verdict line even when one of its own checks had failed.
     - serious
     - Every own check is a separate command that never calls signoff. verify ends with its own verdict and exits non-zero on any failure.
     - A test that no [[fault]] command calls signoff or verify, and a verify test with one own check failing. Not built yet (pending rows ``allcal:command:verify-dac4``, ``allcal:check:placement``, ``allcal:check:guard-ring`` and ``allcal:check:sigma``).
   * - R6
     - On a kit with threshold mismatch only, a two-point square-law fit reports an A_beta of up to 1.5 % um with the opposite sign. The predicted sigma is then up to 31 % low, and the 25 % sigma check fails on a clean design.
     - serious
     - The threshold shift is the gate-voltage shift at constant current, and the current-factor shift is what is left at a second current. The fit is weighted and keeps the correlation of the two shifts.
     - ``test_fitted_a_vt_matches_kit`` requires the fitted A_VT within 10 % of the kit's constant, read from the kit's model library, and ``test_fitted_a_beta_near_zero`` requires A_beta under a tenth of the threshold term. ``test_shifts_of_a_pure_threshold_shift`` checks the split of the shifts on synthetic samples.
   * - R7
     - CI would run the sign-off two or three times (make test, .ci/run and make dac4), about 20 minutes each on 2 cores. fit-mismatch would start 40 ngspice processes, each spending 4 to 6 s on model loading.
     - serious
     - CI runs ``make check``, which runs the sign-off once. fit-mismatch holds all samples of a geometry in one process. CI prints the wall time of every stage.
     - CI runs ``make check``, which runs ``signoff run`` once, and ``.ci/run`` prints the wall time of each stage, which must stay under 45 minutes on 2 cores. fit-mismatch runs each geometry's samples as instances of one ngspice process, 12 processes in all. verify is not built yet (pending row ``allcal:command:verify-dac4``).
   * - R8
     - With N sub-devices per cell, the drain-open fault cut the via of only one sub-device. At N=4 full scale moves by 1.7 %, inside the 2 % bound, so the fault entry on spec:full_scale fails.
     - serious
     - The fault cuts the single connection from the drain net of the cell into its cascode, and fails unless net tracing shows the whole cell open.
     - The two [[fault]] entries, one on lvs and one on spec:full_scale. Not built yet (pending rows ``allcal:fault:open-drain`` and ``dac4:spec:full_scale*``).
   * - m1
     - At Iref 7.5 uA a bias diode of W=3 L=8 would need VBC below VSS. Rout at 1.1 V drops to 11 MOhm at 125 C, and the IREF pin moves between 0.38 and 0.74 V.
     - minor
     - The bias keeps VBC at 0.2 V or more at ss, -40 C and 7.5 uA. The port table gives the full pin range.
     - The rout bench on the extracted unit cell is run at Iref 5 uA in sign-off and was run at 2.5 and 7.5 uA during design. The fstrack bench is not built yet (pending row ``allcal:bench:fstrack``).
   * - m2
     - A W rounded to 5 nm and split in 4 leaves sub-devices off the 5 nm grid, which the kit's rule deck flags.
     - minor
     - W is rounded to a multiple of N times 10 nm, and L to 10 nm, before the split.
     - The generator tests ``test_uneven_width_snaps_to_grid`` and ``test_snap_width`` in tests/test_generators.py build the cells from a width that does not split evenly into 3 and require every vertex on the 5 nm grid.
   * - m3
     - Dividing cell 8 by a mean that contains cell 8 makes the sigma look 3 % better than it is.
     - minor
     - irel divides by the mean of the other 15 cells.
     - The test of the unit bench post script. Not built yet (pending row ``allcal:bench:unit``).
   * - m4
     - At ss and -40 C the kit's res_xhigh_po and cap_mim_m3_1 alone take a nominal 10 kOhm and 1 pF load to 52 ns of settling.
     - minor
     - The settle bench sizes its load for 10 kOhm and 1 pF at each corner and prints both values.
     - The settle bench, with the ideal 34.0 ns as the hand check. Not built yet (pending row ``allcal:bench:settle``).
   * - m5
     - With the default "c" extraction the sign-off sees no wire resistance, so the drop in the VDD mesh never reaches a row.
     - minor
     - dac4 is extracted with parasitics = "rc".
     - The signoff configuration of the central cells already sets parasitics = "rc". dac4 itself is not built yet (pending row ``allcal:command:build-dac4``).
   * - m6
     - Iref flowing in the VBP gate wiring shifts the gates by I R, about 0.4 % of the unit current per 100 um of minimum met2.
     - minor
     - Iref reaches the pin on a wire of its own, and the gate line carries no DC current.
     - The full-scale figure of the static bench on the extracted dac4. Not built yet (pending rows ``allcal:bench:static`` and ``dac4:spec:full_scale*``).
