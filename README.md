# Allcal

Allcal sizes and lays out matched unit current sources on SKY130. Its first block is dac4, a 4-bit unary PMOS current-steering DAC core with 15 unit cells and a spare. Every cell is drawn by Allcal's own device generators in klayout.db. Each layout function returns its device records (model, W, L, fingers and nets) with its geometry, and the SPICE schematic of every cell is written from those records, so the drawing and the netlist cannot drift apart. Every cell is signed off after DRC, LVS and parasitic extraction.

Today Allcal fits the kit's mismatch, sizes the unit cell from that fit, checks the sized sigma with a fresh Monte Carlo, and draws the central cells of dac4 at the sized values and signs them off:

| cell | contents |
|---|---|
| dac4_src | one source sub-device (pfet_01v8) over its own n-tap well tie, as a tile that abuts on every side |
| dac4_dummy | the same tile with gate, drain and source on VDD |
| dac4_sw | the switch tile: the switch driver (two inverters on VDDD, in their own n-well) at the bottom, then the pfet switch pair, the cascode and the VDD tie in the VDD well |
| dac4_unit | a block of the unit's source tiles beside one switch tile, wired into a complete unit cell |
| dac4_bias | the wide-swing bias that sets the cascode gate line VBC from VBP, sized from the unit |
| dac4_src_2x2, dac4_dummy_2x2, dac4_mix_2x2, dac4_sw_2x2 | each tile placed 2 by 2 at its outline pitch (mix puts sources and dummies side by side), so that sign-off judges abutment |
| dac4_array | the source tiles of all 17 cells in the common-centroid placement, with a ring of dummies, the n-tap guard ring, the drain buses and the VDD mesh |
| dac4_array_row | the same array in row order, for comparison |

The source and cascode sizes come from `allcal size unit` (build/unit/unit.json), and the switch and driver sizes from the cell parameter file that ships inside the package (allcal/data/dac4_cells.toml), so every command finds it from any folder. `--params` (or `--unit` of fit-mismatch) names another file. Widths are rounded to a multiple of N times 10 nm and lengths to 10 nm before a device is split, so every edge stays on the 5 nm grid.

## What you need

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, jinja2, klayout, matplotlib and pytest | Allcal itself and its tests (`make install` fetches what is missing) |
| ngspice 45, Magic 8.3, netgen, KLayout | simulation, extraction, DRC and LVS, called by `signoff` |
| xschem and Icarus Verilog (iverilog, vvp) | the tests of the symbol and of the Verilog model (.ci/run installs them when they are missing) |
| `signoff` | the project's sign-off, which must be on your PATH |
| the sky130A kit under `$PDK_ROOT` | models, rule decks and layer map |

Allcal needs the `signoff` command, and it is the project's only sign-off. A design is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands on the pending list, and is not a sign-off. The rows of signoff/pending whose keys begin with allcal: are the project's own open items, such as commands, benches and faults not built yet, and signoff does not judge them. No release is made while the list holds a row, even after `SIGNOFF PASS`.

## The two commands

`make dac4` installs what is missing, fits the kit's mismatch (build/fit/fit.json), sizes the unit (build/unit/unit.json), draws the central cells at those sizes (`make cells`), builds dac4 and the source array in both placement schemes (`make array`, or `make build`), writes the symbol, LEF and Verilog (`make views`), runs `allcal verify dac4` (`make verify`) and writes the datasheet from that sign-off (`make datasheet`). verify runs `signoff run signoff/dac4.toml` once and then the project's own checks of the placement, the guard ring, the sigma and the bias cell on the same build. No size is typed on the way.

`make check` installs what is missing, runs the tests, then runs the fit and the sizing, builds the cells and dac4 from source, writes the views, runs `allcal verify dac4`, which holds the one sign-off run, and writes the datasheet. This is what CI runs, through `.ci/run`, which also installs the Debian packages that it needs, prints the wall time of each stage, the path of the datasheet and the pending list. `make sigma`, `make bias`, `make placement`, `make guard-ring` and `make signoff` still run one step alone while you work.

## Fitting the kit's mismatch

Every sizing step takes its mismatch constants from a fit on the kit's own Monte Carlo models, never from a typed number. To make the fit, run:

    allcal fit-mismatch --device pfet_01v8 --w 2,8,20 --l 1,4,10 --runs 40 --seed 7

It writes fit.json in the current folder (or where `--out` says). Each of the nine geometries runs as one ngspice process that holds its 40 samples as 40 instances, with `.option seed` set in the netlist from `--seed` and the geometry, so two runs with the same seed write byte-identical files. The processes run in their own folders under `--work` (build/fit_runs), one thread each, on `--jobs` workers (all cores when it is 0). Three more runs without mismatch, at -40, 27 and 125 C, give the nominal constants. Progress is printed as each run finishes, and the wall time at the end.

Each instance is diode-connected at the unit's current density, which is `--iunit` (5 uA) through the unit source scaled by W/L. The unit source size is not typed on the command line. It is the total W and L of the [source] table of the cell parameter file given by `--unit` (the shipped allcal/data/dac4_cells.toml), read and snapped to the grid as `allcal build cells` does, so the fit and the drawn cells always use the same size (W=24 um, L=7.2 um today). Its threshold shift is its gate-voltage shift at that current. Its current-factor shift is what remains of the gate shift at a second current (`--ratio`, 4 times the first) in strong inversion. The variances of both are fitted against 1/(W L) through the origin, and the correlation of the two shifts is pooled over the geometries.

| key of fit.json | meaning |
|---|---|
| a_vt_device_mv_um, a_vt_pair_mv_um | threshold constant of one device and of a pair (times the square root of 2), with a 95 % interval |
| a_beta_device_pct_um, a_beta_pair_pct_um | current-factor constant, kept at zero or above |
| rho | correlation of the threshold and current-factor shifts, null when no geometry has 4 samples |
| geometries | per geometry: its seed, currents and the sample sigmas |
| nominal | per temperature and L: the square-law current factor (kp_ua_per_v2), threshold (vt_v), gm/Id, gds/Id and gmb/gm at the unit's current density, with the drain held 0.4 V from the source, and two tables: gm/Id and vdsat of a diode at 0.25 to 4 times that density (density_ua_per_square), and gds/Id with the drain held 0.1 to 1.0 V from the source (vds_v) |
| unit | the cell parameter file, the unit current (i_ua) and the unit source size (w_um, l_um) read from that file |
| device, kit, corner, grid, runs, seed, temperatures_c | what was run |

The kit models pfet_01v8 mismatch as a threshold shift alone (5.856 mV um for one device), so the fitted A_VT must lie within 10 % of that figure and A_beta comes out near zero.

The command stops with one line (`allcal: error: ...`) and exit 2, and leaves fit.json as it was, on any of the following. All but a failed ngspice run are found before ngspice is started.

- an unknown device, a list that does not parse, or a geometry outside the kit's model bins
- `--runs` below 2 or above 1000 (each geometry's instances share one ngspice process, whose memory grows with the count)
- a `--ratio`, `--iunit` or `--vds` that is not a finite number, a `--ratio` of 1 or less, a `--vds` outside 0 to 1.8 V, or a negative `--jobs`
- a unit file that is missing or that `allcal build cells` would refuse (the message names the file)
- an `--out` that names a folder or lies below a file, or a `--work` that is a file or lies below one
- a `--work` folder that another fit-mismatch is using (each fit holds a lock on fit.lock in that folder until it ends, so give each concurrent fit its own folder)
- a missing ngspice, or an ngspice run that fails

On SIGTERM or SIGINT (Ctrl-C, or a CI time-out) the command ends every ngspice run it started, prints one line such as `allcal: stopped by SIGTERM; ended 3 ngspice runs`, leaves fit.json as it was and exits with 128 plus the signal number (143 for SIGTERM, 130 for SIGINT).

## Sizing the unit

To size the unit cell from a fit, run in the folder that holds fit.json:

    allcal size unit --iunit 5u --sigma-rel 0.4% --vov 0.25 --cascode

The sign-off flow (`make unit`) sizes dac4's unit for 0.37 % instead, so that the unit_sigma row keeps its margin when a layout change redraws its 40 Monte Carlo samples (the dac4 benches page). It writes unit.json beside it (`--fit` and `--out` name other files). The sizing takes these steps:

1. The source W/L follows from the square law, W/L = 2 Iunit / (kp Vov^2), with kp at tt and 27 C at the source's L, interpolated between the fitted lengths.
2. The gate area follows from the Pelgrom equation, sigma(dI/I) = sqrt((gm/Id A_VT)^2 + A_beta^2 - 2 rho (gm/Id) A_VT A_beta) / sqrt(W L), with the single-device constants and with gm/Id at tt and -40 C, taken from the fit's table at the sized current density (interpolated in log density). L and W/L are iterated together, because kp changes with L.
3. L is rounded up to 10 nm and W up to a multiple of N times 10 nm, with N (`--n-sub`, 4) even so that the sub-devices of a cell form point-symmetric pairs. Rounding only ever adds area.
4. The cascode has W/L from the square law at a smaller overdrive (`--cascode-vov`, half of `--vov`) and L = `--cascode-l` (1 um), in fingers of at most 5 um.
5. Nine corner runs of the sized source and cascode (tt, ss and ff at -40, 27 and 125 C, one ngspice each under `--work`, build/size_runs) hold the source at its saturation voltage plus 0.1 V and give the compliance, the highest output at which the cascode stays saturated, VDD - (vdsat_source + 0.1 V) - vdsat_cascode, and the cascode gate voltage that this needs. A compliance below 1.1 V at any corner stops the command.
6. Rout at 1.1 V is predicted from the fit alone: ro of each device from the gds/Id table at the same margin above its saturation voltage, and Rout = ro_s + ro_c + (gm + gmb)_c ro_c ro_s.

Beside the predicted sigma of one unit, the command prints the predicted sigma of irel and the chance that the sign-off unit bench fails the unit_sigma row on it. The bench measures irel as cell 8 over the mean of the other 15 cells, so its sigma is one unit's at tt and -40 C times sqrt(16/15). The chance is that of a 40-sample estimate of that sigma (n - 1 in the denominator) lying above the row's 0.5 %, taken from the chi-square distribution with 39 degrees of freedom. A target of 0.4 % gives a chance of a few percent, and 0.37 % brings it below 1 %. For example:

    size unit: irel sigma 0.4128 % predicted (one unit times sqrt(16/15)); a 40-sample estimate exceeds the unit_sigma row's 0.5 % with a chance of 3.0 %

| key of unit.json | meaning |
|---|---|
| source.w_um, source.l_um, source.n_sub | total W, L and the even number of sub-devices of the unit source |
| cascode.w_um, cascode.l_um, cascode.fingers | the cascode |
| sigma_pct.tt_m40, sigma_pct.tt_27 | predicted sigma(dI/I) of one unit, in % |
| gm_id_per_v.tt_m40, gm_id_per_v.tt_27 | the gm/Id used at each |
| irel_sigma_pct | predicted sigma of irel at tt -40 C, in % |
| unit_sigma_fail_pct | chance in % that the unit_sigma row fails on a 40-sample estimate |
| compliance_v.tt_27, compliance_v.worst | the compliance at tt 27 C and the least over the nine corners (with worst_corner) |
| rout_mohm.tt_27 | predicted Rout at 1.1 V, with its parts under rout_parts |
| corners | each corner run's saturation voltages, VBP, VBC and compliance |
| fit | the fit file, its sha256 and seed |
| options | the options as typed |

A fit file that is missing, is not JSON, was not written by fit-mismatch, is of another device, kit or corner, or lacks a constant or table that the sizing reads, stops the command with one line that names the file and the key, and unit.json is left as it was. So do a sized L outside the fitted lengths, a current density outside the fitted table, an odd `--n-sub`, a sub-device wider than 13.96 um, and `--sigma-rel`, `--vov` or `--cascode-vov` out of range. Without `--cascode` the command refuses, because dac4 needs the cascode for its output resistance.

## Checking the sigma

To check the sized sigma against a fresh Monte Carlo, run:

    allcal check sigma --unit unit.json

It runs 200 units (`--runs`, 200 to 1000) of the sized source at tt and -40 C in one ngspice process, each unit being N sub-devices in parallel with their own mismatch, on one gate line set by a reference unit at the unit current, with every drain held 0.4 V below VDD through its own ammeter. The seed (`--seed`, 11) must differ from the fit's, and the deck sets it with `.option seed`. The command prints the predicted and measured sigma(dI/I), the 95 % interval of the measured figure and their ratio, and exits 1 when the ratio lies outside 0.75 to 1.25. It never calls `signoff`.

The fault fit_halved in signoff/dac4.toml applies tests/faults/fit_halved.patch to a copy, in which fit-mismatch halves the mismatch constants that it writes, refits and resizes there (`make fit unit`), and requires that `allcal check sigma` fails. The resized source has a quarter of the gate area that it needs, so the measured sigma is about twice the predicted one.

## Drawing the cells

To draw the cells alone at the sized unit, run:

    allcal build cells --unit build/unit/unit.json --out build/cells

The source and cascode come from the unit file, and the switch and driver from `--params` (the shipped allcal/data/dac4_cells.toml). Without `--unit`, every size comes from the parameter file, as the size sets of the sweep are drawn.

It prints each cell with its GDS and its schematic. `--prefix` (dac4) sets the first part of every cell name, so that other size sets can be drawn beside the central cells. The whole set of files is written into a staging folder and then moved into place, so a failure leaves the old set as it was. A missing or unreadable parameter file, an unknown key, a size out of the kit's range, a kit other than sky130, or an `--out` that is a file or lies below one stops the command with one line that names the file and the problem, and exit 2.

The parameter file must be UTF-8 text. Each width is checked against the kit's device range for one sub-device or finger (w_um / n_sub for the source, w_um / fingers for the cascode), and n_sub and fingers run from 1 to 64. A source sub-device may be at most 13.96 um wide, because its well tie lies along one edge and every point of the p diffusion must lie within 15 um of a tie (LU.3). The cascode above the switches is held to the same distance.

The tiles abut by translation only. Each carries its n-well to every edge and keeps poly, diffusion, implants and unjoined metal half a spacing inside. The source tile's VDD strap and the switch tile's VDD, VDDD and VSS straps run to both side edges, so that they join along a row. The rows are joined by the level above, which the 2x2 cells state to sign-off with `joined`. Every pin carries its net, layer, rectangle and the outline edges that it touches.

The unit cell places its N source tiles in the block of columns and rows that gives the smallest unit beside the switch tile, one n-well spacing (1.27 um) away from it, because the switch tile's VDDD well reaches its side edge. Gate and drain lines run down each column on met2 and join on met3, and a met1 spine in the well gap joins the VDD straps. At the sized unit (source W=21.76 um, L=8.38 um in 4) the unit is 362.53 um2 (dac4_unit.area_um2 in `signoff run signoff/dac4.toml` on the tree of commit f00d576). At the starting sizes of W=24 um, L=7.2 um it was 352.65 um2, against 483.17 um2 for the first unit cell, whose switch tile sat below a row of four source tiles with empty space beside it.

## Checking the bias

To check the operating point of dac4_bias on the schematic at the nine corners, run:

    allcal check bias --cells build/cells --prefix dac4

It steps Iref over 2.5, 5 and 7.5 uA and IOUTP over the whole output range, 0.3 to 1.1 V in 0.1 V steps, and fails unless the unit source stays at least 0.1 V above its saturation voltage, the mirror nfet and the cascode stay saturated at every point, and starts from VBC at VDD and at VSS reach the same point within 1 mV. The Bias cell page of the user guide describes the circuit, the check and its figures.

## Building dac4

To build dac4 from the sized unit, run:

    allcal build dac4 --unit build/unit/unit.json --scheme common-centroid

It plans the placement table from N of the unit file and the pitch of the source tile, draws the source array from the table, places it over the switch row with the bias and the VBP capacitor above it and the VBC capacitor over the bias, routes the drain channel between them, and writes build/dac4/placement.csv, dac4.gds, dac4.spice, the array alone (dac4_array.gds and .spice) and unit_source.spice (the unit source's size as ngspice parameters, for the substrate bench) as one set. The VBC capacitance comes from `[vbc_capacitor] c_pf` of the cell parameter file (1.1 pF in the shipped file, set by the study on the MIM capacitor page). A parameter file without that table can draw the cells but not dac4, and a c_pf that is not above 0 and at most 20 pF, or too small to draw over the bias, stops the command with one line. It prints each step, the grid, the tile pitch, each cell's centroid from the array centre, the gradient INL of the table and the outline of the array and of the block. `--scheme row` writes placement_row.csv and dac4_array_row, the array alone in row order for comparison, in the same folder (`--out`, build/dac4). A unit file that is missing, is not JSON or has an odd N, and a source too short to carry the 17 drain tracks over its tile, stop the command with one line, and the output folder is left as it was.

At the unit sized for 0.37 % (N = 4) the grid is 14 rows by 8 columns with the dummy ring, the tile pitch is 10.28 by 7.82 um, the array is 93.16 by 129.64 um and dac4 is 93.46 by 175.32 um, from `make array` on the tree of commit 506bf19. At the unit sized for 0.4 % the tile pitch was 9.61 by 7.37 um and the array 87.80 by 123.34 um (10829.3 um2, tree of commit 128d520). The Source array placement page gives the placement rule, and the Source array page gives the tracks, the guard ring, the VDD mesh and its measured drop. The dac4 block page gives the ports, the floorplan, the wiring and the block's figures, and the Channel router and MIM capacitor pages describe those two parts.

## Checking the placement

To score the drawn arrays under threshold gradients, run this after both schemes are built:

    allcal check placement --build build/dac4 --unit build/unit/unit.json

It reads dac4_array from dac4.gds and dac4_array_row from dac4_array_row.gds, finds every source sub-device and its cell with klayout.db, and prints each cell's centroid and the worst end-point INL of both layouts under a linear and a quadratic threshold gradient, with gm/Id from the unit file. It fails, with exit 1, when a centroid of the common-centroid layout lies more than a tenth of the tile pitch from the array centre or when its INL is more than half of the row-order INL for either gradient. An input that cannot be read stops it with one line and exit 2. It never calls `signoff`. The Source array placement page gives the gradients, the figures of the built dac4 and the swapped-cells fault, which this check must catch.

## Checking the guard ring

The n-tap guard ring around the source well is an extra structure. The tiles tie their well to VDD on their own, so DRC and LVS stay clean without it. To check it with the project's own KLayout deck (rules/guard_ring.drc), run this after dac4 is built:

    allcal check guard-ring --build build/dac4

It requires a closed n-tap ring (tap under nsdm, inside the n-well) around every source and dummy gate of dac4_array, its tap joined to the top cell's VDD label through its own contacts, with a licon and an mcon within 1 um of every point of the tap, and its met1 one closed loop on that VDD. It prints each rule with its count, writes KLayout's marker report to build/check_guard_ring/guard_ring.lyrdb, and ends with `check guard-ring: PASS` or `check guard-ring: FAIL`. It exits 1 on a failure, and a deck that reports no rule, or leaves one out, is a failure. A missing or unreadable layout, deck or report, and a missing `klayout`, stop it with one line and exit 2. It never calls `signoff`. The Source array page gives the rules, the figures of the built dac4 and the guard-ring fault, which this check must catch.

## Writing the views

To write the views that you need to use dac4 in a larger design, run this after dac4 is built:

    allcal views dac4 --build build/dac4 --out build/views

It reads the ports of the dac4 subcircuit from build/dac4/dac4.spice and the layout from build/dac4/dac4.gds, and writes three files as one set:

| view | contents |
|---|---|
| dac4.sym | an xschem symbol with the 22 ports in the subcircuit's order, the inputs (T0 to T14, TSP and IREF) on the left, IOUTP and IOUTN on the right, VDD and VDDD on top and VSS at the bottom. It is of type primitive with the format `@name @pinlist @symname`, so xschem writes an X line that calls dac4 and no empty subcircuit of its own. Include build/dac4/dac4.spice, or the extracted netlist, in your simulation |
| dac4.lef | a LEF macro of CLASS BLOCK, 87.8 by 166.895 um at the sized unit (views/dac4.lef as committed in d74ed62, which the rebuilt check of CI on 95a7a68 found equal to its own build). Each port is a PIN on the piece of metal under its label, and all other metal from li1 to met4 lies under OBS. The geometry keeps the layout's own coordinates and ORIGIN moves the outline's lower left corner to the placement point |
| dac4.v | a behavioural Verilog module with the same ports. IOUTP and IOUTN are 5-bit counts of the cells steered to each (IOUTP counts the high inputs among T0 to T14 and TSP, and IOUTN the rest of the 16), and the parameter UNIT_CURRENT (5 uA) turns a count into current in your testbench. Both outputs are unknown while VDD or VDDD is not 1 or VSS is not 0 |

The views hold no date or path, so the same build always gives the same bytes. The committed copies in views/ are what a user of dac4 takes, and the sign-off's rebuilt check compares each of them with build/views on every run, so after a change to the layout or the ports you must run `make views` and commit the new copies. The sign-off also judges views/dac4.lef against the layout in its lef check. A missing or unreadable netlist or layout, a port that is not in the port table, and a label that is missing or not on metal stop the command with one line and exit 2, and the files already in the output folder are left as they were. The dac4 block page gives the port table.

## Signing off with verify

To sign off dac4 and run the project's own checks on the same build, run this in the project's root once the cells and both schemes of dac4 are built:

    allcal verify dac4

verify runs the following steps in this order, each as a command of its own, and streams the output of each as it runs:

| step | command |
|---|---|
| signoff | `signoff run signoff/dac4.toml` |
| placement | `allcal check placement --build build/dac4 --unit build/unit/unit.json` |
| guard-ring | `allcal check guard-ring --build build/dac4` |
| sigma | `allcal check sigma --unit build/unit/unit.json --work build/sigma` |
| bias | `allcal check bias --cells build/cells --work build/check_bias` |

The own checks run even when the sign-off fails, so the table is always whole. `--config`, `--build`, `--unit` and `--cells` name another configuration, build folder, unit file and cells folder, and their defaults are the paths of the Makefile. `make verify` runs it on what is built, so run `make cells array` first after a change. Each step starts with a line that names it and its command and ends with a line that gives its exit code and wall time.

After the last step, verify prints one table with a row for each step: its result, its exit code, its wall time and the last non-empty line that it printed. A sign-off line counts as a verdict when it begins with `SIGNOFF` and the verdict word (for example `SIGNOFF PASS dac4: 9 passed; not applicable: lef, rebuilt, goals`). An own check's line counts when it begins with `check NAME: PASS` or `check NAME: FAIL`.

| result | meaning |
|---|---|
| PASS | signoff's last line is SIGNOFF PASS with exit 0, or an own check ended with its PASS line and exit 0 |
| OPEN | signoff's last line is SIGNOFF OPEN with exit 0 |
| FAIL | signoff's last line is SIGNOFF FAIL with exit 1, or an own check ended with its FAIL line and exit 1 |
| ERROR, PARTIAL | signoff's last line is SIGNOFF ERROR with exit 2, or SIGNOFF PARTIAL with exit 0 |
| NO VERDICT | the last line is not a verdict line (a progress line, a Python traceback, no output), or it disagrees with the exit code, as SIGNOFF PASS with exit 1 does |
| NO RUN | the step could not be started, or the own check exited 2 because it could not run |

Each reason for a failure is printed on its own line under the table. verify then prints its wall time and ends with its own verdict line:

| last line | exit | when |
|---|---|---|
| `verify dac4: PASS` | 0 | the sign-off's result is PASS and every own check's result is PASS |
| `verify dac4: OPEN` | 0 | the sign-off's result is OPEN, every own check's result is PASS and the open items can be named |
| `verify dac4: FAIL` | 1 | any other case |

`make verify` on the tree of commit 780ac02 (8 cores) ended with this table, after 225.5 s:

| step | result | exit | wall (s) | last line |
|---|---|---|---|---|
| signoff | PASS | 0 | 156.4 | SIGNOFF PASS dac4: 8 passed; not applicable: goals |
| placement | PASS | 0 | 0.7 | check placement: PASS |
| guard-ring | PASS | 0 | 4.6 | check guard-ring: PASS |
| sigma | PASS | 0 | 32.9 | check sigma: PASS (the ratio must lie within 0.75 to 1.25) in 32.4 s wall |
| bias | PASS | 0 | 30.9 | check bias: PASS |

The last line was `verify dac4: PASS`. dac4 is signed off, but no release is made while signoff/pending holds a row.

Note that `verify dac4: OPEN` is no sign-off, just as `SIGNOFF OPEN` is none. When the sign-off ends OPEN, verify reads build/signoff/dac4/report.json, which signoff writes at the end of its run, and lists under the table every item that failed and stands on the pending list, with its check, its text and the reason of its pending row. A report that is missing, cannot be read, was written before the run started or names no such item ends verify with FAIL, because the open items cannot be named. verify judges nothing that signoff checks. It reads the sign-off's last line and report only to print them.

A configuration that is missing or is not TOML, a missing unit file, build folder or cells folder, and a `signoff` that is not on your PATH stop verify with one line (`allcal: error: ...`) and exit 2 before any step is run.

Each step runs in its own process group. On SIGTERM or SIGINT (Ctrl-C, or a CI time-out) verify sends SIGTERM to the running step's group, and SIGKILL after 10 s if the step has not ended. signoff ends the tools that it started when it gets SIGTERM. verify then prints one line such as `allcal: stopped by SIGTERM; ended signoff` and exits with 128 plus the signal number (143 for SIGTERM, 130 for SIGINT), without a verdict line.

## Making the datasheet

The datasheet is made from a finished sign-off, on the tree that was signed off. Run, from the project's root:

    allcal verify dac4
    allcal datasheet dac4

or `make verify datasheet`. The datasheet reads build/signoff/dac4/report.json, the values and bench logs that `signoff` leaves in build/signoff/dac4/spec/, the specification (signoff/dac4.limits.toml), the pending list and build/dac4/dac4.gds, and writes build/views/dac4_datasheet.md with five pictures beside it (INL and DNL against code over the Monte Carlo samples at the inl row's worst corner, Rout against output voltage at the nine corners, the unit current at the nine corners, the full-scale error against Iref at the nine corners, and the layout with its blocks named). Open the markdown file in any viewer that shows images.

Read the specification table first. Each row gives its limit, its worst figure over the corners or its Monte Carlo statistic, where that figure was found, the margin to the nearer limit and its status (met, open with the reason of its pending row, or for a stretch row met, missed or not measured, saying that it gates nothing). The open items of the pending list follow in plain words. Under every table and picture stands the run that made it, as the time at which report.json was written (in UTC, because the report holds no date) and the commit of the tree, with a note when the tree had uncommitted changes. A report that is missing, is not a sign-off report or has no spec check, a row that the report does not hold, a figure that does not parse and a missing bench log stop the command with one line and exit 2, and nothing is written. The fstrack and supply figures are worked out again from their logs and must agree with values.csv. The datasheet is not committed. The Datasheet page gives every column, picture and option.

## Running the 500-sample Monte Carlo

The sign-off judges the Monte Carlo rows on 40 samples, whose sigma estimate spreads by about 11 %. To see the figures on 500 samples, build dac4 first and then run, from the project's root:

    make build
    make mc-long

`make mc-long` runs `signoff sim signoff/dac4.toml unit static --corner tt_m40,tt_27,tt_125 --samples 500` over all cores into build/mc_long/, records the wall time, the cores and the commit in build/mc_long/run.toml, and then runs `allcal report mc-long`, which writes doc/mc_long.rst. Set `MC_JOBS=4` to use fewer cores. For a shorter run that leaves the committed page alone, set `MC_SAMPLES=100 MC_PAGE=build/mc_100.rst`. The run took 796 s on 6 cores on the tree of commit 7d42600.

The page gives, for each corner and figure, the mean, the sigma with its 95 % interval, the statistic that the row judges, the samples outside the row's bounds and the sets of 40 samples that would fail the row, and then the unit sigma from all 7,500 cells of each corner against the sizing's prediction. It is generated: commit it with the run that made it, and do not edit it. A missing or garbled log stops the report with one line naming it, and the old page stays. `allcal report mc-long --help` gives the options for other folders and corners.

## Where results land

| path | contents |
|---|---|
| build/fit/ | fit.json from `make fit`, and the ngspice run folders under runs/ |
| build/unit/ | unit.json from `make unit`, and the corner runs under runs/ |
| build/sigma/ | the Monte Carlo run of `make sigma` and of the sigma step of verify |
| build/cells/ | CELL.gds and CELL.spice of every central cell, and of the size-sweep cells |
| build/dac4/ | placement.csv, dac4.gds, dac4.spice, dac4_array.gds, dac4_array.spice and unit_source.spice (read by the substrate bench), and the row scheme's placement_row.csv and dac4_array_row |
| build/check_bias/ | one ngspice run folder for each corner of `allcal check bias` |
| build/check_guard_ring/ | the guard ring deck's report (guard_ring.lyrdb) and KLayout's log |
| build/views/ | dac4.sym, dac4.lef and dac4.v from `make views`, and the datasheet with its pictures from `make datasheet` |
| build/signoff/dac4/ | the sign-off report (report.json), the extracted netlists and each tool's log |
| build/signoff/dac4/spec/ | table.md and values.csv, and the deck and log of every bench run, written by `signoff` |
| build/mc_long/ | the 500-sample runs of `make mc-long`, each sample's deck and log under spec/, and run.toml with the wall time, cores and commit |

Nothing under build/ is committed. The committed copies of the symbol, LEF and Verilog are in views/.

## Finding your way in the package

The package is grouped by the steps of the flow. Imports run one way: the command line calls the build flow and the checks, the build flow calls the layout and the sizing, and every part may use the kit, the ngspice runner, the parameter files and the output folders, which use no other part of Allcal.

| folder | modules |
|---|---|
| allcal/ | cli.py (the command line), build.py (`allcal build cells` and `allcal build dac4`, which call the layout modules in order), kit.py (rule values and layers), spice.py (the ngspice runner), params.py (cell parameter files), files.py (output folders written as one set) |
| allcal/sizing/ | fit.py (`allcal fit-mismatch`) and size.py (`allcal size unit`) |
| allcal/layout/ | geometry.py (drawing primitives), devices.py (the MOSFET, inverter, tap, via, guard ring and MIM capacitor generators), cells.py (the tiles and central cells), bias.py (the bias cell), placement.py (placement tables), array.py (the source array), router.py (the drain channel), top.py (the top cell dac4 and its VBC capacitor), netlist.py (netlists written from the device records) |
| allcal/checks/ | sigma.py, bias.py, placement.py with readback.py, guard_ring.py and verify.py (`allcal check ...` and `allcal verify dac4`), static.py, supply.py and tracking.py (`allcal bench ...`), mc_long.py (`allcal report mc-long`), mesh.py (the supply drop across the array's mesh) |
| allcal/views/ | ports.py (the port table), symbol.py, lef.py and verilog.py, dac4.py (`allcal views dac4`), datasheet.py (`allcal datasheet dac4`) |

tests/test_imports.py reads every import of the package and fails on a circle of imports or an import against this order.

## Sign-off setup

signoff/dac4.toml lists the central cells, the bias cell, the 2x2 arrays, the source array in both schemes and dac4, the rout, unit, static, substrate, supply, fstrack and settle benches, and the faults that the sign-off plants (the dac4 benches page). Every cell is extracted with parasitics = "rc", so wire resistance is extracted, except dac4 itself, which is extracted with capacitance only (parasitics = "c"). Nearly all of the resistors of dac4 are in its VDD mesh, and they make every bench start and operating point many times slower while the figures agree. The Extraction section of the dac4 block page gives the measured basis. The mesh drop is measured on the RC extraction of dac4_array instead. It also lists the unit and the src, mix and sw arrays of three more size sets, drawn by `make cells` from tests/cases/sweep1_params.toml to sweep3_params.toml with the prefixes sweep1 to sweep3:

| size set | source | cascode |
|---|---|---|
| dac4 | from build/unit/unit.json | from build/unit/unit.json |
| sweep1 | W=12 um, L=0.15 um in 1 | W=0.84 um in 2 fingers |
| sweep2 | W=24 um, L=0.3 um in 2 | W=2 um in 1 finger |
| sweep3 | W=24 um, L=1 um in 6 | W=4 um in 2 fingers |

Together they draw every source length of 0.15, 0.3, 1 and 7.2 um, every cascode width of 0.84, 2, 4 and 10 um and every N of 1, 2, 4 and 6, so that an open via or a spacing error at any of these sizes shows in lvs or drc. The dac4 cell names views/dac4.lef as its LEF, so the lef check judges the abstract against the layout, and three [[rebuilt]] entries compare views/dac4.sym, dac4.lef and dac4.v with the copies in build/views that `make views` writes before the sign-off. The configuration includes signoff/dac4.limits.toml, the specification of dac4, which is a copy of the locked limits and is never edited here.

Six benches run on the extracted dac4, each biased by the block's own bias from the current drawn out of IREF (5 uA unless the bench steps it):

| bench | deck | rows |
|---|---|---|
| rout | benches/rout.sp, u0 on IOUTP, IOUTP stepped from 0.3 to 1.1 V | rout, rout_design |
| unit | benches/unit.sp, u8 alone on IOUTP, both outputs at 0.7 V | unit_sigma |
| static | benches/static.sp, every code from 0 to 15 in one process, then `allcal bench static` | inl, dnl, full_scale |
| substrate | benches/substrate.sp, full scale with 1 V of AC on VSS from 1 kHz to 100 MHz, against an nfet_01v8 of the unit's size with only its body on VSS | substrate |
| supply | benches/supply.sp, every code with IOUTP at 0.3 V and IOUTN at 1.1 V and then the other way round, in one process, then `allcal bench supply` | supply_constant |
| fstrack | benches/fstrack.sp, codes 0 and 15 at Iref 2.5, 5 and 7.5 uA in one process, then `allcal bench fstrack` | fs_tracking |
| settle | benches/settle.sp, code 0 to 15 and back into the kit's res_xhigh_po and cap_mim_m3_1, sized at each corner for 10 kOhm and 1 pF | settling (stretch) |

The area row is judged on dac4. Rows with samples (unit_sigma, inl and dnl) take 40 Monte Carlo samples with fixed seeds at tt and -40 C, and the others hold at all nine corners. The dac4 benches page gives the definitions, the figures and the faults that these rows catch. To run a bench while you design, for example at another reference current:

    signoff sim signoff/dac4.toml rout --at iref=2.5u,7.5u
    signoff sim signoff/dac4.toml static --corner tt_27

This is not a sign-off. It runs the extracted cells and prints each run's figures.

## Not built yet

The following commands and parts of the plan are not built yet. Each stands as a row in signoff/pending, which CI prints.

| command or part | state |
|---|---|
| `allcal build dac4` | built; the own router wires only the drain channel, and the other nets are fixed straps |
| fault spare_wide (the spare 1.5 times wider) | not caught yet: no bench steers the spare into a code |
| calcell, the calibrated cell, with its benches and its faults s1_open, hold_capacitor and calcell_cascode | later phase, not built yet; its specification is locked in signoff/calcell.limits.toml |
| the calibrated block, the NMOS sink bank and the PNP reference | later phase, not built yet |

Note that a `SIGNOFF PASS` of dac4 is no release while these rows stand.

## Tests

`make test` runs the pytest tests in tests/.

- The generator tests check that a drawn device reads back from the GDS with the asked W, L and gate area, that an uneven width is snapped onto the grid, that the guard ring's tap and met1 are each one closed loop, and that unknown kits are refused.
- The cell tests read every gate of every cell of the four size sets back from the GDS and require the same count, kind, W and L as the device records from which the netlists are written. Two deliberate test bugs in tests/faults/ (a unit that draws one source tile fewer, a MOSFET that draws one finger fewer) are applied to a copy, and the same test must fail there. They also check pins and pitches, that each written .spice file holds every subcircuit that it uses and simulates alone in ngspice, that a deck with a stray top-level line is refused, that a too-wide sub-device is refused, and that a failure while writing or moving the set leaves the old set whole.
- The bias tests read the gates of dac4_bias back from the GDS against its records, check its ports, nets and the sizes that follow the unit, feed the reader of `allcal check bias` with runs just past each limit (also at a single output inside the range), with the least margins in either order, with missing and garbled values and with a failing ngspice, and run the check once on the cells of tests/cases/sized_params.toml. The source and cascode Vsd, VBC and VBP that the check reads at tt and 27 C are compared with a deck of the test's own, which reads them as node voltages at each Iref with IOUTP at 0.3 and 1.1 V (within 1 mV). The saturation voltages come from the model's vdsat in both and are not compared.
- The kit tests check every rule value of the kit module against the kit's KLayout deck or Magic tech file, and the routing-layer table against a hand calculation. The parameter tests check each size limit just inside and just past it, and a file that is not UTF-8.
- The fit tests run fit-mismatch three times on the kit (twice with seed 7, once with seed 8) and check the fitted A_VT against the kit's own constant, the repeatability of fit.json, the unit size taken from the parameter file, the fit arithmetic on synthetic samples, and every refused input. They also stop a running fit with SIGTERM and with SIGINT and require that no ngspice run is left, and start two fits on one work folder and require that the second is refused.
- The folder tests copy the package alone beside an empty folder outside the project, run a small fit-mismatch and `allcal build dac4` there with only that copy on the Python path, and require fit.json and the block's files in that folder.

- The sizing tests check the source size of a stub fit (tests/cases/stub_fit.json) against a hand calculation written out in the test, the rounding at N of 2 to 8, the Pelgrom equation with a current-factor term, every refused fit file and option, and that a refused run leaves unit.json as it was. They run a small fit, the sizing and `allcal check sigma` on the kit, and compare the predicted Rout and compliance with one ngspice run of the drawn dac4_unit at tt and 27 C (within 20 % and 30 mV). The sigma verdict is checked just inside and just outside 25 % in both directions.
- The placement tests check both tables at several N (every centroid on the array centre within a tenth of the pitch, N tiles per cell, the dummy ring, fills in point-symmetric pairs, row order), the CSV reader on every kind of bad table, and the gradient INL against a hand calculation with the two pitches in both orders.
- The placement check tests draw a layout of four cells of two sub-devices and compare its centroids and its INL under a linear gradient with figures worked out in the test, including the worst of the twelve directions. They check a centroid a tenth of a pitch plus and less 5 nm from the centre along each axis, an INL ratio of 0.5001 and 0.4999 for each gradient, a row-order INL of zero, figures that are not numbers, the worst direction, point and cell in both orders, and every input that must stop the check. The layout's figures about the centre are compared with the placement table's within 1 %, and the static bench on the schematic of dac4 with a gate offset on every source sub-device gives an INL within 10 % of the check's, once for a quadratic gradient on the common-centroid array and once for a linear gradient on the row-order array.
- The array tests build both schemes from tests/cases/dac4_unit.json, read every pfet back from each GDS with klayout.db and check its tile and its cell (from the drain bus it sits on) against the table, and check that every drain bus carries the same metal over the tiles. A missing, garbled, odd-N or too-short unit file must stop the build and leave the output folder as it was. The supply-drop measurement is checked against a hand calculation on tests/cases/mesh_case.spice, and the worst drop across the mesh of the extracted dac4_array (from `signoff extract`) against a hand estimate within a factor of 2.

- The verify tests run `allcal verify dac4` on a stand-in `signoff`, which the test writes into a folder first on PATH, and on stand-in own checks, to which the test points verify's table of check commands. A SIGNOFF PASS with every check passing must give PASS and exit 0. Each of the four checks failing in turn under SIGNOFF PASS, a check that crashes with a traceback, one that exits 2 and one that cannot be started must give FAIL and exit 1, and so must a sign-off whose last line is a progress line, `SIGNOFF PASSED`, SIGNOFF FAIL, ERROR or PARTIAL, or a verdict that disagrees with its exit code, and a sign-off that prints nothing. SIGNOFF OPEN with every check passing must give OPEN and exit 0 and name the open items of the stand-in report, and a report that is missing, garbled, stale, of another verdict or without an open item must give FAIL. A missing unit file, build folder, cells folder or configuration, a configuration that is not TOML and a `signoff` that is not on PATH must stop verify with one line and exit 2 before any run. SIGTERM and SIGINT during the sign-off must end the stand-in and its child, print one line and exit with 143 and 130, and a stand-in that ignores SIGTERM must be killed with its child after 10 s. The real `allcal check guard-ring` on an empty build folder must not pass.

- The router tests route small channels of their own (two nets that cross, a pin off the track grid, met1 and met3 pins, side pins), refuse a constraint cycle, a channel too low and a one-pin net, and route the 17 drain nets of the dac4 channel. Every net must be one tree that reaches all its pins, with no two shapes of different nets closer than the layer's space, and the drawn channels must pass the kit's KLayout deck.
- The substrate tests run benches/substrate.sp on the schematic of dac4 at tt and -40 C. The nfet's 1 kHz figure must match its gmbs over Id within 10 %, and the block's figure, with the sweep started at 1 Hz, must match two operating points with VSS at -1 mV and +1 mV within 10 %. The same comparison at 1 kHz is a listed miss (an expected failure, shown as XFAIL): the block's figure already rises with frequency there and is about 6 times its DC value. The parameter tests check `[vbc_capacitor] c_pf` at and just past its limits and refuse garbled values, and the top-cell tests check the VBC capacitor's shapes against a hand calculation and refuse a value too small or a height too low to draw.
- The MIM tests draw capacitors of several sizes and compare the capacitance read back from the GDS, and one ngspice run of the kit's model, with a hand calculation from the kit's area and perimeter constants.
- The supply tests feed the arithmetic of `allcal bench supply` with point sets whose spread is worked out by hand: a spread 1.0001 and 0.9999 times the supply_constant row's limit, the least and greatest VDD current in both orders, unequal LSBs in the two output settings, and logs that miss a point, hold a value that does not parse, repeat a point or name an unknown code or setting, which must fail. They run the supply deck on the stand-in dac4, where every code's output currents must follow the stand-in and the VDD current must not move, and on a stand-in whose u0 stops instead of steering, where the spread must equal 5.00 uA over the stand-in's LSB. The second simulation moves both outputs of the schematic dac4 at code 0 from 0.3 to 1.1 V at tt and -40 C and compares the change of the VDD current with 16 times the change of u8's current on the unit bench's operating point, within 30 %.
- The settling tests run benches/settle.sp on the stand-in dac4 into an ideal 10 kOhm and 1 pF, where both edges must match the RC formula within 0.05 ns, and at the kit's hh section and -40 C, where the deck must resize the kit's resistor and capacitor from about 11.4 kOhm and 1.12 pF to 10 kOhm and 1 pF within 0.1 %. The stand-in's end values are put just inside and just past each guard of the deck, which must then print its figure or none. The second simulation runs the schematic of dac4 at tt and 27 C into an ideal load, within 10 % of ln(30) x 10 ns = 34.0 ns, and into the kit's load, within 10 % of the ideal figure. The output capacitance study deck must read 25 fF placed on the stand-in's IOUTP.
- The Monte Carlo report tests run `allcal report mc-long` on three committed sample logs (tests/cases/mc_long/, written by make_logs.py there). The mean, sigma and 95 % interval and the unit sigma from every cell are checked against hand calculations, a sample outside the inl, dnl and full_scale rows is counted, each bound is tried just past and just inside, the least and greatest values and the sets of 40 in both orders, and nine missing or garbled inputs must stop the report and leave the old page.
- The tracking tests check `allcal bench fstrack` with full-scale errors 1.0001 and 0.9999 times each bound of the fs_tracking row at every Iref, a hand figure, the static bench's formula, and logs that miss a step or an Iref, hold a value that does not parse, repeat a step, add a fourth or give the currents in another order, which must fail. They run the deck on the stand-in dac4 and check that it sets the three currents in order, and compare its 5 uA figure on the schematic of dac4 at ss and 125 C with the static bench's fs_err_pct within 0.001 percentage points.
- The bench tests feed the arithmetic of `allcal bench static` with code sets whose INL, DNL and full-scale error are worked out by hand (one cell 1.5 units wide, the largest error positive and negative in both orders, a current that falls), and with logs that miss a code, hold a value that does not parse or lack Iref, which must fail. They run the unit and static decks on a stand-in dac4 of ideal currents (tests/cases/dac4_standin.spice) and check irel and every code's current against the stand-in's values. One second simulation runs the static deck on the schematic of dac4 with the four sub-devices of u7 1.5 times wider and compares its DNL with the hand figure.
- The guard ring tests build dac4 and run `allcal check guard-ring` on it, which must pass with one gate found for every tile of the placement table, and on five changed copies, each of which must fail with the rule counts given in the test: the ring deleted, a 0.5 um gap cut through the ring, a 0.5 um gap in its met1 alone, its met1 cut loose from VDD, one source tile moved outside it, and six licon or six mcon cuts left out (five licon cuts left out must still pass). They run the guard-ring fault script twice (the second run must refuse), and check that a missing layout, a file that is not GDS, a GDS without the array, a missing or broken deck, a bad cell name and a missing `klayout` stop the check with exit 2, and that a deck that reports no rule or leaves one out fails.
- The open-drain tests run the fault script of tests/faults/open_drain.py on a built dac4 and require that it cuts one cell and leaves the others whole, that a second run on the cut layout fails, and that a missing file, a file that is not GDS and an unknown cell fail.
- The views tests build dac4 and write its views. xschem netlists, in batch mode, a schematic of the test's own that places the symbol with a label on every pin, and the X line must name the nets in the subcircuit's port order and call dac4. The LEF's outline and origin must equal the layout's bounding box read back with klayout.db, and each pin must lie on its layer's metal and hold its label. iverilog compiles the Verilog model with tests/cases/dac4_views_tb.v, which steps every thermometer code with the spare low and high, sets T3 high with T2 low and one more pattern that is no code, and drops VDD. The counts must follow the number of high inputs and turn unknown without VDD. A second run into another folder must write the same bytes. A missing build folder, a netlist without the subcircuit, with a port too many or one too few, a layout without a port's label and a file that is not GDS must stop the command with one line and exit 2 and leave the output folder as it was.
- The datasheet tests run `allcal datasheet dac4` on a sign-off report cut down from a real run (tests/cases/datasheet/, with four Monte Carlo samples) and a small layout drawn in the test. The specification table's figures, margins and places are checked against values worked out by hand in the test (rout 376.654 MOhm against at least 20 gives 356.654 MOhm or 1783 %), the worst line and the sample with the largest INL are picked from unequal values in both orders, and margins just past each limit must turn negative. A missing report, one that is not JSON, one without the spec check, a row that the report does not hold, a figure that does not parse, a missing log, a missing fstrack or supply log, a log that the bench's reader refuses, a values.csv line that disagrees with its log and 28 more bad inputs (37 in all) must stop the command with one line and exit 2 and write nothing. The full-scale error at two corners and Irefs and the supply spread at ff_125 are checked against hand figures from the logged currents, and the least and greatest VDD current are picked in both orders.
- The top-cell tests check, in the router's result for dac4, that each drain bus is one tree with exactly one connection into its cascode, that the switch row follows the array's drain exits with ref last, that every port is one label in the top cell, that the outline is under 20000 um2, and that the capacitance of both MIM capacitors read back from the GDS matches a hand calculation, with the VBC capacitor inside the bias's outline.

Inputs written for the tests are in tests/cases/.
