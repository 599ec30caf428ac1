# Allcal

Allcal sizes and lays out matched unit current sources on SKY130. Its first block is dac4, a 4-bit unary PMOS current-steering DAC core with 15 unit cells and a spare. Every cell is drawn by Allcal's own device generators in klayout.db, gets a SPICE schematic from a template, and is signed off after DRC, LVS and parasitic extraction.

Today Allcal draws the central cells of dac4 and signs them off:

| cell | contents |
|---|---|
| dac4_src | one source sub-device (pfet_01v8) with its own n-tap well tie |
| dac4_dummy | the same tile with gate, drain and source on VDD |
| dac4_sw | the cascode, the pfet switch pair and the two-inverter switch driver on VDDD, in its own n-well |
| dac4_unit | the source tiles of one unit and one switch tile, wired into a complete unit cell |

The unit source starts at W=24 um, L=7.2 um, split into 4 sub-devices of W=6 um. The sizes are read from params/dac4_cells.toml. Widths are rounded to a multiple of N times 10 nm and lengths to 10 nm before a device is split, so every edge stays on the 5 nm grid.

## What you need

| tool | used for |
|---|---|
| Python 3.11 with numpy, scipy, jinja2, klayout, pytest, matplotlib | Allcal itself and its tests (`make install` fetches what is missing) |
| ngspice 45, Magic 8.3, netgen, KLayout | simulation, extraction, DRC and LVS, called by `signoff` |
| `signoff` | the project's sign-off, which must be on your PATH |
| the sky130A kit under `$PDK_ROOT` | models, rule decks and layer map |

Allcal needs the `signoff` command, and it is the project's only sign-off. A design is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands on the pending list, and is not a sign-off.

## The two commands

`make dac4` installs what is missing, draws the central cells and runs `signoff run signoff/dac4.toml` once.

`make check` installs what is missing, runs the tests, builds the cells from source and runs the same sign-off once. This is what CI runs, through `.ci/run`, which also installs the Debian packages that it needs, prints the wall time of each stage and prints the pending list.

To draw the cells alone, run:

    allcal build cells --params params/dac4_cells.toml --out build/cells

It prints each cell with its GDS, its schematic and its outline area. A missing or unreadable parameter file, an unknown key, a size out of the kit's range or a kit other than sky130 stops the command with a message that names the file and the problem, and a non-zero exit.

## Where results land

| path | contents |
|---|---|
| build/cells/ | CELL.gds and CELL.spice of every central cell |
| build/signoff/dac4/ | the sign-off report (report.json), the extracted netlists and each tool's log |
| spec/ | table.md and values.csv, written by `signoff` after each run |

Nothing under build/ is committed.

## Sign-off setup

signoff/dac4.toml lists the four cells with parasitics = "rc", so wire resistance is extracted on every cell, and the rout bench (benches/rout.sp). Magic extracts resistance on all four cells, so none of them has to stay at "c". It includes signoff/dac4.limits.toml, the specification of dac4, which is a copy of the locked limits and is never edited here.

The rout bench biases one unit from a second unit used as the reference branch (its IOUTP tied to VBP and Iref drawn out of VBP) and a diode-connected pfet_01v8 that sets the cascode gate. It sweeps IOUTP from 0.3 to 1.1 V and prints rout_min_mohm, the least output resistance over the sweep. To run it at another reference current while you design, for example:

    signoff sim signoff/dac4.toml rout --at iref=2.5u,7.5u

This is not a sign-off. It runs the extracted cells at all nine corners and prints each run's figures.

## Not built yet

The following commands and parts of the plan are not built yet. Each stands as a row in signoff/pending, which CI prints.

| command or part | state |
|---|---|
| `allcal fit-mismatch` | not built yet |
| `allcal size unit` | not built yet |
| `allcal build dac4` | not built yet (array, both placement schemes, router, guard ring around the array, MIM capacitor) |
| `allcal verify dac4` and `allcal check` | not built yet |
| `allcal views dac4` | not built yet |
| benches unit, static, fstrack, settle, supply, substrate and mc-long | not built yet |
| faults of the specification | not built yet |

These commands exit with a message that says so, and so do the make targets fit, unit, build, verify, datasheet and mc-long.

## Tests

`make test` runs the pytest tests in tests/. They check that a drawn device reads back from the GDS with the asked W, L and gate area, that an uneven width is snapped onto the grid, that the kit module's rule values equal the kit's KLayout deck, and that bad parameter files and unknown kits are refused. Inputs written for the tests are in tests/cases/.
