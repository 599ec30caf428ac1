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
     - size unit takes gm/Id at -40 C from fit.json for the Pelgrom term, at the sized current density. In ``make fit unit`` it gave 9.19 /V and 182.3 um2 of gate (W=21.76 um, L=8.38 um). The sigma check runs at the same corner.
     - ``test_source_against_hand_calculation`` in tests/test_size.py checks the size of a stub fit against a hand calculation at -40 C, in which A_VT of a pair or gm/Id at 27 C would give another L. ``allcal check sigma`` (``make sigma``) measured 0.4030 % against 0.3997 % predicted, ratio 1.008, over 200 units at tt and -40 C.
   * - R2
     - The unit bench read every cell at code 15 at one operating point. The extracted netlist has no ammeter inside a cell, so the current of cell 8 reaches no port and unit.irel cannot be printed.
     - serious
     - The bench steps through 17 patterns, each with one input high, and reads I(IOUTP) in every step. irel is cell 8 over the mean of the other 15. Row B1 narrowed this to one operating point with T8 high, where IOUTP carries cell 8 and IOUTN the other 15.
     - benches/unit.sp prints irel = 15 I(IOUTP) / I(IOUTN). ``test_unit_bench_divides_by_the_other_fifteen`` in tests/test_static.py runs the deck on a stand-in dac4 of ideal currents and checks irel against a hand calculation within 1e-6. In ``signoff run`` on the tree of commit de288a4, the unit_sigma row is met at 0.00471 (tt, -40 C, 40 samples on the extracted dac4), against at most 0.005. The dac4 benches page gives the figures.
   * - R3
     - ``set rndseed=7`` in the ``.control`` block takes effect after the kit has drawn the mismatch, so the same deck gave 0.378 % on one run and 0.363 % on another. fit.json, unit.json, the GDS and the LEF would change with every run.
     - serious
     - Every deck of the project sets ``.option seed`` in the netlist itself.
     - ``test_same_seed_same_file`` in tests/test_fit.py runs fit-mismatch twice with seed 7 and requires byte-identical fit.json files, and once with seed 8 and requires other constants. ``allcal check sigma``, the other own Monte Carlo deck, also sets ``.option seed`` from its own seed, which must differ from the fit's.
   * - R4
     - views took the sign-off report as input, but the [[rebuilt]] check of the committed views runs inside that same sign-off, which empties its build folder first. CI would fail on the first change that brings in views.
     - serious
     - Symbol, LEF and Verilog are made from build/dac4 before sign-off and are the only [[rebuilt]] views. The datasheet is made after sign-off from its report and stays out of [[rebuilt]].
     - Three [[rebuilt]] entries in signoff/dac4.toml compare views/dac4.sym, dac4.lef and dac4.v with what ``make views`` writes into build/views before ``allcal verify dac4``, and ``make check`` runs ``allcal datasheet dac4`` after it. ``test_bad_input_stops_and_writes_nothing[missing report]`` in tests/test_datasheet.py requires exit 2 and no file written when the report is missing. In the sign-off of CI on commit 95a7a68 (a fresh clone, 2 cores), the rebuilt check passed its three items and the lef check its three (size, pins, cover), and the datasheet stage wrote build/views/dac4_datasheet.md in 7 s.
   * - R5
     - The placement, guard ring and sigma checks existed only inside ``allcal verify``, which starts ``signoff run``. Used as [[fault]] commands, they would start sign-off within sign-off without end. verify also ended on the signoff verdict line even when one of its own checks had failed.
     - serious
     - Every own check is a separate command that never calls signoff. verify ends with its own verdict and exits non-zero on any failure.
     - ``test_fault_commands_never_call_signoff`` in tests/test_size.py reads every [[fault]] command of signoff/dac4.toml (today the sigma check of fit_halved, the placement check of swapped_cells and the guard ring check of guard_ring_deleted) and refuses signoff or verify in it. ``allcal check sigma``, ``allcal check bias``, ``allcal check placement`` and ``allcal check guard-ring`` are commands of their own that never call signoff. ``test_failing_check_under_signoff_pass_fails`` in tests/test_verify.py runs ``allcal verify dac4`` on a stand-in signoff that ends SIGNOFF PASS with each of the four own checks failing in turn, and requires ``verify dac4: FAIL`` as the last line and exit 1. ``test_check_that_cannot_run_fails`` and ``test_check_that_does_not_start_fails`` do the same for a check that crashes, exits 2 or cannot be started, and ``test_signoff_without_a_pass_fails`` and ``test_open_without_a_readable_report_fails`` for a sign-off without a PASS and an OPEN whose open items cannot be read.
   * - R6
     - On a kit with threshold mismatch only, a two-point square-law fit reports an A_beta of up to 1.5 % um with the opposite sign. The predicted sigma is then up to 31 % low, and the 25 % sigma check fails on a clean design.
     - serious
     - The threshold shift is the gate-voltage shift at constant current, and the current-factor shift is what is left at a second current. The fit is weighted and keeps the correlation of the two shifts.
     - ``test_fitted_a_vt_matches_kit`` requires the fitted A_VT within 10 % of the kit's constant, read from the kit's model library, and ``test_fitted_a_beta_near_zero`` requires A_beta under a tenth of the threshold term. ``test_shifts_of_a_pure_threshold_shift`` checks the split of the shifts on synthetic samples.
   * - R7
     - CI would run the sign-off two or three times (make test, .ci/run and make dac4), about 20 minutes each on 2 cores. fit-mismatch would start 40 ngspice processes, each spending 4 to 6 s on model loading.
     - serious
     - CI runs ``make check``, which runs the sign-off once. fit-mismatch holds all samples of a geometry in one process. CI prints the wall time of every stage.
     - CI runs ``make check``, which runs ``signoff run`` once, inside ``allcal verify dac4``, and ``.ci/run`` prints the wall time of each stage, which must stay under 45 minutes on 2 cores. fit-mismatch runs each geometry's samples as instances of one ngspice process, 12 processes in all.
   * - R8
     - With N sub-devices per cell, the drain-open fault cut the via of only one sub-device. At N=4 full scale moves by 1.7 %, inside the 2 % bound, so the fault entry on spec:full_scale fails.
     - serious
     - The fault cuts the single connection from the drain net of the cell into its cascode, and fails unless net tracing shows the whole cell open.
     - Each cell's drain bus now leaves the array as one pin and reaches its cascode through one routed connection. ``test_each_drain_bus_joins_its_cascode_once`` in tests/test_top.py counts exactly one edge into every cascode pin in the router's result for dac4, and dac4 passes lvs in ``signoff run`` on the tree of commit b34dd61. tests/faults/open_drain.py removes the route of u5's drain bus from the top cell of the built GDS and fails unless net tracing shows all four sub-devices of u5 cut off from its cascode and every other cell whole. In ``signoff run`` on the tree of commit de288a4 the fault open_drain_lvs fails lvs of dac4 and open_drain_full_scale gives -6.67 % at every corner, so both are caught. ``test_fault_cuts_one_cell`` and ``test_second_run_finds_nothing_to_cut`` in tests/test_open_drain.py run the script on a built dac4.
   * - m1
     - At Iref 7.5 uA a bias diode of W=3 L=8 would need VBC below VSS. Rout at 1.1 V drops to 11 MOhm at 125 C, and the IREF pin moves between 0.38 and 0.74 V.
     - minor
     - The bias keeps VBC at 0.2 V or more at ss, -40 C and 7.5 uA. The port table gives the full pin range.
     - The rout bench on the extracted unit cell is run at Iref 5 uA in sign-off and was run at 2.5 and 7.5 uA during design. The fstrack bench runs codes 0 and 15 at 2.5, 5 and 7.5 uA on the extracted dac4 in ``signoff run``, and on the tree of commit dc45b36 its worst full-scale error was -0.00108 % (ss, -40 C, 7.5 uA) against the fs_tracking row's ±2 %. ``allcal check bias`` holds the margins at the same three currents (the dac4 benches page, Full-scale tracking bench).
   * - m2
     - A W rounded to 5 nm and split in 4 leaves sub-devices off the 5 nm grid, which the kit's rule deck flags.
     - minor
     - W is rounded to a multiple of N times 10 nm, and L to 10 nm, before the split.
     - The generator tests ``test_uneven_width_snaps_to_grid`` and ``test_snap_width`` in tests/test_generators.py build the cells from a width that does not split evenly into 3 and require every vertex on the 5 nm grid.
   * - m3
     - Dividing cell 8 by a mean that contains cell 8 makes the sigma look 3 % better than it is.
     - minor
     - irel divides by the mean of the other 15 cells.
     - ``test_unit_bench_divides_by_the_other_fifteen`` in tests/test_static.py runs benches/unit.sp on a stand-in dac4 whose cell 8 carries 5.2 uA, and requires irel within 1e-6 of 5.2 over the mean of the other 15 cells, and more than 1e-3 away from the figure with cell 8 in its own mean.
   * - m4
     - At ss and -40 C the kit's res_xhigh_po and cap_mim_m3_1 alone take a nominal 10 kOhm and 1 pF load to 52 ns of settling.
     - minor
     - The settle bench sizes its load for 10 kOhm and 1 pF at each corner and prints both values.
     - benches/settle.sp in ``signoff run`` (``make verify``) on the tree of commit 9166cf0, which ended in SIGNOFF PASS: the load read 9.9948 to 10.0000 kOhm and 0.9997 to 1.0000 pF at the nine corners, and the settling row was met at every corner, 35.70 to 36.74 ns (ff, 125 C) against 50 ns. At tt and 27 C an ideal 10 kOhm and 1 pF in place of the kit's devices gave 35.78 ns on the same extraction, 5.2 % above the hand figure of 34.0 ns, and the kit's load 35.74 ns. ``test_block_against_an_ideal_load`` and ``test_load_sized_at_the_high_resistor_and_capacitor_corner`` in tests/test_settle.py hold both comparisons and the sizing at the kit's high resistor and capacitor corner (the dac4 benches page, Settling bench).
   * - m5
     - With the default "c" extraction the sign-off sees no wire resistance, so the drop in the VDD mesh never reaches a row.
     - minor
     - The cells and dac4_array are extracted with parasitics = "rc", and the VDD mesh drop is measured on the RC extraction of dac4_array by the project's own test. dac4 itself is signed off on its capacitance-only extraction (parasitics = "c"). It was first extracted with "rc", but 46,187 of its 48,443 resistors lie in the VDD mesh and made each start of its benches about 6 times slower and each operating point about 30 times slower, while the unit current moved by 7 ppm (row B1).
     - ``test_mesh_drop_of_the_extracted_array`` in tests/test_array.py measures 9.13 uV at 85 uA across the mesh of the RC extraction of dac4_array, against a hand estimate of 17.41 uV. The timing and the figures of both extractions of dac4 are in the Extraction section of the dac4 block page.
   * - m6
     - Iref flowing in the VBP gate wiring shifts the gates by I R, about 0.4 % of the unit current per 100 um of minimum met2.
     - minor
     - Iref reaches the pin on a wire of its own, and the gate line carries no DC current.
     - In dac4, Iref flows from the IREF pin to the reference tile on its own met3 line, and the gate line leaves the same node on another (the dac4 block page). dac4 passes lvs and pex in ``signoff run`` on the tree of commit b34dd61. The static bench gives a full-scale error of -0.00039 to -0.00068 % over the nine corners on the extracted dac4, in ``signoff run`` on the tree of commit de288a4.

Review of the central cells
===========================

This section holds the findings of the second design review, which took the landed cells, the fit and the commands from the circuit designer's side, against other layout generators, and with bad inputs. Each finding below was seen in a run. Row C4 belongs to a later step and names its pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The tiles did not abut. The kit's DRC deck found nwell.2a errors in a 3x3 array of dac4_src (the well stopped 0.36 um short of the edge), poly.2 errors in a 2x2 array of dac4_unit and a psdm.1 error between two dac4_sw side by side. Every channel also sat 0.18 um from a well edge, so its threshold depended on its neighbour.
     - serious
     - Each tile carries its n-well to every edge and keeps poly, diffusion, implants and unjoined metal half a spacing inside, from an outline fitted to the drawn layers. The switch tile stacks the driver under the switch pair and the cascode, so that the VDD and VDDD wells both run to the side edges. Tiles are placed by translation only. dac4_unit is redrawn as a block of source tiles beside the switch tile, 352.65 um2 against 483.17 um2 (dac4_unit.area_um2 in ``signoff run signoff/dac4.toml``).
     - dac4_src_2x2, dac4_dummy_2x2, dac4_mix_2x2 and dac4_sw_2x2, and the same arrays at the three sweep sizes, are drawn by the generators and judged by drc and lvs in ``signoff run``, with each signal port of each tile on its own net. ``test_arrays_keep_the_tile_pitch`` in tests/test_cells.py checks that each array is exactly twice its tile. dac4_array and dac4_array_row, 112 source and dummy tiles at 9.61 x 7.37 um placed by translation from the placement table inside one n-tap guard ring, pass drc, lvs and pex in ``signoff run`` on the tree of commit 128d520, and dac4 itself, with the same tiles, on the tree of commit b34dd61.
   * - C2
     - The bench's plain bias diode left the source 58 to 106 mV above saturation over nine corners and 2.5 to 7.5 uA, and a smaller diode pulled VBC to 0.05 V at ss and -40 C.
     - serious
     - VBC comes from dac4_bias, a replica of source and cascode (wide-swing bias) fed through a weak-inversion nfet mirror, which holds the source at its saturation voltage plus 0.117 to 0.153 V at the sized unit (``make bias`` on the tree of commit f00d576). The rout bench is biased from it, and its least Rout over the nine corners is 367.8 MOhm (ss, 125 C) in ``signoff run`` on the same tree.
     - ``allcal check bias`` at nine corners and 2.5, 5 and 7.5 uA on the schematic, with IOUTP over 0.3 to 1.1 V in 0.1 V steps (row b6) and two starts, and ``test_check_on_the_sized_cells`` in tests/test_bias.py, which runs it on the cells of tests/cases/sized_params.toml. dac4_bias is judged by drc, lvs and pex in ``signoff run``. The rout row now runs on the extracted dac4, biased by its own dac4_bias from 5 uA drawn out of IREF, and holds at all nine corners, at least 364.5 MOhm (ss, 125 C) on the RC extraction on the tree of commit b34dd61, and at least 376.7 MOhm (ss, 125 C) on the capacitance-only extraction on the tree of commit 1f62344. The static bench on the extracted dac4 meets full_scale at all nine corners (-0.00039 to -0.00068 %) in ``signoff run`` on the tree of commit de288a4.
   * - C3
     - Unit sigma was close to its limit: 0.578 % for a pair of extracted units at tt and -40 C, about 0.41 % for one, against 0.45 % from the equation.
     - serious
     - The source is sized by ``allcal size unit`` for 0.4 % at tt and -40 C, with gm/Id at the sized current density (9.19 /V, against 10.0 /V for W=24 um, L=7.2 um). The cells of dac4 are drawn at the sized values, and ``make check`` runs fit, size and build in that order.
     - ``allcal check sigma`` in ``make sigma``: 0.4030 % measured against 0.3997 % predicted over 200 units at tt and -40 C (ratio 1.008). The fault fit_halved in ``signoff run`` halves the fitted constants and requires the check to fail there, which it does. The unit_sigma row on the extracted dac4 is met at 0.00471 in ``signoff run`` on the tree of commit de288a4 (the dac4 benches page).
   * - C4
     - The drain and supply wiring would not carry into a common-centroid array: no channel for drain buses, and VDD reached the sources through one thin strap fed from one end.
     - serious
     - Reserved tracks over every tile, dummies included: 17 met2 drain tracks, a met2 VBP track and a met2 VDD strap down each column, a met3 VDD strap along each row, and one met1 drain jog under the drain tracks. The drain leaves each tile at the same point, one via1 joins it to its cell's track, and each cell's bus leaves the array as one pin. VDD is fed from both sides of the array through the met3 feeds of a bar above it (the Source array page of the user guide).
     - ``test_layout_agrees_with_table`` in tests/test_array.py reads every pfet of both arrays back from the GDS and finds its cell from the drain bus it sits on, and checks that every drain bus carries the same metal over the tiles (231.12 um2 of met2). ``test_mesh_drop_of_the_extracted_array`` measures the worst drop across the VDD mesh of the extracted dac4_array at 85 uA, 9.13 uV, against a hand estimate of 17.41 uV. dac4_array passes drc, lvs and pex in ``signoff run`` on the tree of commit 128d520. The unit, inl and dnl rows on the extracted dac4 are met in ``signoff run`` on the tree of commit de288a4 (the dac4 benches page).
   * - S1
     - The switch tile placed its vias at fixed offsets, so a cascode under 4 um of width put via1 cuts on met1 with nothing below, while ``allcal build cells`` exited 0 and the tests passed.
     - serious
     - Every via is placed from the pin that it lands on. A size that cannot be drawn within the latch-up distance of its well tie is refused before any file is written, with the file and key in the message.
     - The size sweep (source L 0.15, 0.3, 1 and 7.2 um, cascode W 0.84, 2, 4 and 10 um, N of 1, 2, 4 and 6, in tests/cases/sweep1_params.toml to sweep3_params.toml and the shipped allcal/data/dac4_cells.toml) is drawn and judged by lvs and drc in ``signoff run``. ``test_sweep_sizes_draw`` builds each set, and ``test_too_wide_sub_device_is_refused`` checks the refusal of a 24 um sub-device.
   * - S2
     - The devices were typed twice, in the template and in the generators. Dropping one source sub-device from the template left every generator test passing.
     - serious
     - Layout functions return device records (model, W, L, fingers and nets) with their geometry. Placing a cell records an instance or copies its devices, and the netlist of every cell is written from those records. The template keeps only the frame.
     - ``test_records_are_the_drawing`` in tests/test_cells.py reads every gate of every cell of the four size sets back from the GDS and compares kind, W, L and count with the records. ``test_records_test_catches_a_dropped_device`` applies tests/faults/drop_unit_tile.patch and drop_gate_finger.patch to a copy and requires that test to fail there. lvs in ``signoff run`` compares the written netlists with the layouts.
   * - S3
     - A pin had no net or side, ``Canvas.place`` knew only R0 and M0, and the guard ring was a bare rectangle whose met1 was four islands with no pin.
     - serious
     - A pin carries its net, layer, rectangle and the outline edges that it touches. Placement is by translation only. The guard ring is a cell with one continuous met1 loop and a pin on its net. The kit module has a routing-layer table for met1 to met3.
     - ``test_guard_ring_is_closed`` in tests/test_generators.py, ``test_tile_pins_carry_nets_and_sides`` in tests/test_cells.py, and ``test_routing_layer`` in tests/test_kit.py against a hand calculation for each layer.
   * - S4
     - ``split_subckts`` dropped a ``.param`` or ``.include`` line between two subcircuits without a word, and dac4_unit.spice was written without its child cells.
     - serious
     - ``split_subckts`` refuses any top-level line that is not a comment or a whole subcircuit, a nested or unterminated subcircuit and a name defined twice. Every written file holds each subcircuit that it places, and a subcircuit that is neither in the deck nor a kit device is refused.
     - ``test_split_subckts_refuses`` and ``test_cell_file_refuses_unknown_subcircuit`` must fail, ``test_files_hold_what_they_use`` checks each written file, and ``test_files_simulate_alone`` runs each written .spice file alone in ngspice with the kit's models.
   * - S5
     - Numbers were typed twice: fit-mismatch had its own unit size, the rout bench typed its diode, and the rule test checked 23 of 58 rule values.
     - minor
     - fit-mismatch reads the unit size from the cell parameter file named by ``--unit``. Every rule value of the kit module names its source in the kit's KLayout deck or Magic tech file, or is derived from other values in code. The rout bench's diode stays until the bias cell replaces it.
     - ``test_unit_size_from_cell_parameter_file`` and ``test_unit_file_sets_current_density`` in tests/test_fit.py, and ``test_rule_value_matches_kit_deck`` in tests/test_kit.py over every key, with ``test_source_without_deck_rule_fails`` and the garbled-lookup cases.
   * - P1
     - A bad output path ended in a traceback, and fit-mismatch found it only after simulating (``--out`` naming a folder left fit.json.partial, ``--out .``, ``--work`` naming a file, ``build cells --out`` naming a file).
     - serious
     - Every output path is checked before any run or drawing and fails with one line.
     - ``test_bad_output_path_refused_before_run`` in tests/test_fit.py for the four fit cases, and ``test_out_naming_a_file_fails_at_once`` and ``test_folder_where_a_file_goes_fails_at_once`` in tests/test_cells.py.
   * - P2
     - ``build cells`` was not atomic: with one old .spice read-only, a new size set left new GDS beside old schematics.
     - serious
     - Every file of the set is written into a staging folder and then moved into place. If a move fails, every old file is put back.
     - ``test_failure_while_writing_keeps_old_set`` and ``test_failed_move_puts_old_set_back`` require the old set byte for byte after a failure, and ``test_read_only_old_file_gives_whole_new_set`` requires the whole new set when one old file is read-only. CI runs as root, which may write a read-only file, so the read-only case alone cannot show the old fault there. The write-failure test shows it.
   * - P3
     - SIGTERM to a running fit-mismatch left 8 ngspice processes running, as a CI time-out would.
     - serious
     - fit-mismatch ends every ngspice run that it started on SIGTERM and SIGINT, prints one line and exits with 128 plus the signal number. SIGKILL cannot be caught and still leaves the runs.
     - ``test_signal_ends_ngspice_runs`` in tests/test_fit.py, for SIGTERM and SIGINT.
   * - P4
     - A legal source length of 0.15 to 0.3 um failed with ``empty met2 shape in dac4_unit``.
     - serious
     - The unit's gate and drain lines are placed from the pins of each tile, so every length that the kit allows is drawn.
     - The sweep cells at L of 0.15 and 0.3 um in ``signoff run`` and ``test_sweep_sizes_draw``.
   * - P5
     - Two fits sharing ``--work`` made one fail with ``the run did not reach its end marker``, and one could read the other's results.
     - serious
     - Each fit holds a lock on fit.lock in its work folder, and a second fit on that folder is refused with a message.
     - ``test_second_fit_on_same_work_folder_refused`` in tests/test_fit.py.
   * - P6
     - ``--runs`` had no upper bound: ``--runs 100000`` grew ngspice past 1.7 GB in 75 s.
     - minor
     - ``--runs`` is at most 1000, and the message states the bound.
     - ``test_runs_bound`` in tests/test_fit.py, at 1001.
   * - P7
     - Size errors did not name the file or key, and a non-UTF-8 parameter file, a non-finite ``--ratio``, ``--unit-w`` or ``--iunit`` and ``--jobs -3`` gave a traceback, a late ngspice failure or a silent change.
     - minor
     - Each size is checked against the kit's range in the parameter file, with the file, key and typed value in the message. The file must be UTF-8. Non-finite numbers and a negative ``--jobs`` are refused before any run. ``--unit-w`` is gone, because the unit size comes from the parameter file.
     - tests/test_params.py (each limit just inside and just past, and ``test_file_not_utf8``) and ``test_bad_number_refused_before_run`` in tests/test_fit.py.

Review of the dac4 block
========================

This section holds the findings of the review of the landed dac4 block (source array, switch row, bias, MIM capacitor, drain router and ports), made before its benches were written. The circuit and the bench budget were worked on an extraction of dac4, and the commands were tried in an empty folder outside the project. Each finding below was seen in a run. Rows whose fix belongs to a later step name their pending row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The planned benches did not fit the CI limit on the RC extraction of dac4. 46,187 of its 48,443 resistors lie in the VDD mesh, and they made each ngspice start and each operating point slow enough that the unit, static and fault runs would have taken CI to about 84 minutes on 2 cores.
     - serious
     - dac4 is signed off on its capacitance-only extraction (parasitics = "c"), and dac4_array keeps "rc" for the mesh-drop test. The unit bench will take one operating point and the static bench every code in one process.
     - benches/op_time.sp on both extractions of dac4, on the tree of commit 1f62344: a start takes 0.69 to 0.88 s against 4.06 to 5.01 s, an operating point 0.023 to 0.027 s against 0.74 to 0.89 s, and the unit current differs by 7 ppm (the Extraction section of the dac4 block page). The rout row holds at all nine corners on the capacitance-only extraction, at least 376.7 MOhm (ss, 125 C) in ``signoff run`` on the same tree, and the RC extraction gives 364.5 MOhm there. ``test_mesh_drop_of_the_extracted_array`` measures the mesh drop on the RC extraction of dac4_array. The unit bench takes one operating point and the static bench 16 in one process. In ``signoff run`` on the tree of commit de288a4 on 8 cores, the spec group (rout at the nine corners, unit on 40 samples, static at the nine corners and on 40 samples) took 40 s and the four faults 75 s. The CI stage times on 2 cores stand in the closing note of each change.
   * - B2
     - VBC has no decoupling and is pulled down from VSS by the bias mirror. With 1 V on VSS, VBC moves 0.24 V at 1 MHz, and the cell beats an nfet_01v8 source of equal size only 7.9 times at 100 MHz, against 10 times for the own n-well rule.
     - serious
     - VBC is decoupled to VDD by a second cap_mim_m3_1 of 1.1 pF over the bias, the smallest value in steps of 0.05 pF that holds the substrate row at every corner with 1.5 times margin. The substrate bench (benches/substrate.sp) judges the least ratio from 1 kHz to 100 MHz at 10 points a decade against an nfet_01v8 whose gate is driven by a voltage source, and its page says that the well junction is not in the extraction.
     - The substrate row in ``signoff run`` on the tree of commit 506bf19: at least 15.04 (ss, -40 C, 63 MHz) at all nine corners. The study on the MIM capacitor page (none, 0.25, 0.5, 1 to 1.5 and 2 pF, nine corners each, same tree): 6.18 without a capacitor, 14.52 at 1 pF. The vbc_capacitor fault (tests/faults/vbc_capacitor.patch) fails the row with 6.18 in the same run. tests/test_substrate.py checks the nfet's 1 kHz figure against gmbs over Id and the block's figure against two operating points of VSS (at 1 Hz, because at 1 kHz it is already 6 times its DC value, which stays a listed miss).
   * - B3
     - In an empty folder, ``allcal fit-mismatch --device pfet_01v8 --w 2,8,20 --l 1,4,10 --runs 40 --seed 7`` and ``allcal build dac4 --unit unit.json --scheme common-centroid`` stopped with ``params/dac4_cells.toml: parameter file not found``, because the default cell parameter file was looked up from the current folder.
     - serious
     - The cell parameter file ships inside the package (allcal/data/dac4_cells.toml) and every command finds it from there. ``--params`` (``--unit`` of fit-mismatch) names another file. fit.json records the shipped file by its place in the package, so it does not depend on where the package is installed.
     - tests/test_folder.py copies the package alone beside an empty folder outside the project and runs a small fit-mismatch and ``allcal build dac4`` there with only that copy on the Python path, and requires fit.json and the block's files in that folder. Both tests fail on the tree of commit 85edd7b with the message above. ``test_recorded_name_of_a_parameter_file`` in tests/test_params.py checks the recorded name.
   * - b4
     - The time of one operating point that set the rout bench's step count was written nowhere in the project, so the CI budget had no stated basis.
     - minor
     - The timing basis is written once, with the run that made it.
     - The Extraction section of the dac4 block page, from benches/op_time.sp on the tree of commit 1f62344.
   * - b5
     - The IREF pin reached 0.749 V at ff, 125 C and 2.5 uA, above the 0.74 V of the port table.
     - minor
     - The port table gives 0.39 to 0.75 V.
     - ``allcal check bias`` prints the pin range over the nine corners and 2.5 to 7.5 uA on the schematic, 0.3946 to 0.7492 V on the tree of commit 1f62344, and the rout bench at 2.5 and 7.5 uA gives 0.395 to 0.749 V on the capacitance-only extraction (the dac4 block page).
   * - b6
     - With the switch bulk on VDD, the switch threshold holds the cascode drain near 1.06 V even with the output at 0.7 V, so the switch, not the output voltage, sets the cascode's room. ``allcal check bias`` looked at IOUTP 0.7 and 1.1 V only.
     - minor
     - ``allcal check bias`` steps IOUTP over 0.3 to 1.1 V in 0.1 V steps at every corner and at 2.5, 5 and 7.5 uA, and fails unless the source stays 0.1 V above saturation and the cascode stays saturated at every point. It prints the least margin of each and where it occurs.
     - ``test_limit_inside_the_output_range``, ``test_least_cascode_margin_in_either_order`` and ``test_voltages_against_second_simulation`` (source and cascode Vsd, VBC and VBP against node voltages of a deck of the test's own, within 1 mV) in tests/test_bias.py, and ``make bias`` on the tree of commit 1f62344: the least cascode margin is 30.7 mV at ss, 125 C, 7.5 uA and IOUTP 1.1 V, and at IOUTP 0.3 V it is 0.21 to 0.74 V at every corner and current.
   * - b7
     - With every cascode of the switch tile shorted in both views (tests/faults/cascode_bypass.patch), the rout bench still gives 20.27 to 37.6 MOhm over the nine corners, above the 20 MOhm of the rout row, so the cascode-bypass fault of the specification is not caught. The four L=8.38 um sub-devices of a cell give about 21 MOhm on their own, where one device of the whole width gives 9.5 MOhm, from which the plan's 10 to 16 MOhm without a cascode was taken.
     - minor
     - The locked specification gained the rout_design row (at least 200 MOhm), which judges the cascode-bypass fault.
     - ``signoff sim signoff/dac4.toml rout`` on the patched build of the tree of commit de288a4, and a lone ngspice run of both source forms at tt, 27 C and VSD 0.7 V (the dac4 benches page). The cascode_bypass fault fails spec:rout_design with 14.40 MOhm (ff, 27 C) in ``signoff run`` on the tree of commit 506bf19, on the unit sized for 0.37 %.

Review of the design-rule rows
==============================

This section holds the findings of the review of the rows added to the specification for the design rules of the reference documents and for the cascode's margin (rout_design, fs_tracking, supply_constant, substrate), their benches and faults, and the calibrated cell of the later phase. The reviewer ran ngspice on the capacitance-only extraction of dac4 and on schematic decks of the calibrated cell.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The unit_sigma row failed on a clean design in about 6 % of redraws. 300 samples put irel's sigma at 0.426 % at tt -40 C, and 5.8 % of 40-sample estimates at that sigma exceed 0.5 %. Every layout change renumbers the extracted devices and redraws the fixed-seed samples.
     - serious
     - The sign-off flow (``make unit``) sizes the unit for 0.37 %. ``allcal size unit`` prints irel's predicted sigma (the unit's times the square root of 16/15) and the chance, from the chi-square distribution, that a 40-sample estimate exceeds the row. The command with 0.4 % still works.
     - ``make unit`` on the tree of commit 506bf19: W = 23.56 um, L = 9.05 um, 213.2 um2 of gate (182.3 um2 at 0.4 %), irel 0.3818 % predicted with a failing chance of 0.4 % (0.4128 % and 3.0 % at 0.4 %). Tile pitch 10.28 x 7.82 um (9.61 x 7.37 um), block 16312 um2 (14653 um2). unit_sigma 0.00421 in ``signoff run`` on the same tree, and ``allcal check sigma`` passes at 0.37 % (measured 0.3747 % against 0.3697 %) in ``make verify``. ``test_fail_chance_against_a_draw`` and ``test_fail_chance_either_side_of_one_percent`` in tests/test_size.py compare the chance with 200,000 drawn sets of 40 samples. ``make mc-long`` on the tree of commit 7d42600 (the page The 500-sample Monte Carlo) gave the unit sigma from 7,500 cells as 0.3652 % at tt and -40 C (95 % interval 0.3593 to 0.3714 %) against the sizing's 0.3697 %, and irel's sigma/mean as 0.3727 % over 500 samples. None of the 12 disjoint sets of 40 samples fails the row; their figures lie between 0.314 % and 0.421 %, and the highest is the first set, which holds the sign-off's own 40 samples.
   * - N2
     - The calibrated cell as first drawn tied its sampling switch to the memory device's own drain, which left a held error of up to -1.43 % and a Rout near 9 MOhm.
     - serious
     - The memory devices feed a cascode of the dac4 size, and the switch joins the gate to the cascode's drain.
     - Later phase, not built yet (pending row ``allcal:cell:calibrated-cell``).
   * - n3
     - A patch to the switch tile that switches one cell off would stop all 17 placements, because dac4 places one tile 17 times.
     - minor
     - The fault draws a variant switch tile at u0's site alone.
     - tests/faults/single_switch.patch draws and netlists dac4_sw_stop, whose IOUTN switch has its gate on VDDD, at u0 alone, and the fault single_switch must fail spec:supply_constant. In ``make verify`` on the tree of commit 780ac02 it was caught at 1.00076 LSB (tt, 27 C), with 0.9686 to 1.0008 LSB over the nine corners against 0.00045 to 0.00165 LSB on the clean design. The patched dac4 passed DRC and LVS in ``signoff run --only drc,lvs`` on the patched tree of commit 2ea9e5f. The supply bench on a stand-in dac4 whose u0 stops instead of steering gives the hand figure of 0.98464 LSB (``test_cell_switched_off_gives_its_share_of_a_lsb`` in tests/test_supply.py).
   * - n4
     - A row bounding the static bench's LSB at 4.9 to 5.1 uA would repeat the full-scale row, because Iref sets the LSB.
     - minor
     - The row is not added. The 5 uA rule is the sizing's input and the bias check's current, and lsb_ua stays printed.
     - ``make unit`` sizes at ``--iunit 5u`` and ``allcal check bias`` runs its cells at 5 uA (with 2.5 and 7.5 uA) in ``make verify`` on the tree of commit 506bf19. The static bench printed lsb_ua of 4.99994 to 4.99998 uA at the nine corners in ``signoff run`` on the same tree (the dac4 benches page).
   * - n5
     - The noise sampled onto the calibrated cell's hold capacitor leaves about 0.054 % of random error per calibration, which a mismatch Monte Carlo cannot see.
     - minor
     - The hold capacitor is 1 pF and the cell gets a transient-noise row.
     - Later phase, not built yet (pending row ``allcal:cell:calibrated-cell``).

