# Allcal flow

PYTHON ?= python3
SIGNOFF ?= signoff
PARAMS ?= allcal/data/dac4_cells.toml
FIT = build/fit/fit.json
UNIT = build/unit/unit.json

.PHONY: all dac4 install cells array fit unit sigma bias placement guard-ring views test check signoff build verify datasheet mc-long clean

all: dac4

# Install the Python packages that the flow imports
install:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy jinja2 klayout matplotlib pytest
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --no-deps -e .

SWEEPS = 1 2 3

# Draw the central cells at the sized unit and write their schematics, with the size sweep beside them
cells:
	$(PYTHON) -m allcal build cells --params $(PARAMS) --unit $(UNIT) --out build/cells
	@for n in $(SWEEPS); do \
	  $(PYTHON) -m allcal build cells --params tests/cases/sweep$${n}_params.toml --prefix sweep$$n --out build/cells || exit 1; \
	done

# Build dac4 and its source array in the common-centroid scheme, and the array in row order for comparison
build: array
array:
	$(PYTHON) -m allcal build dac4 --unit $(UNIT) --params $(PARAMS) --scheme common-centroid --out build/dac4
	$(PYTHON) -m allcal build dac4 --unit $(UNIT) --params $(PARAMS) --scheme row --out build/dac4

# Fit the kit's pfet_01v8 mismatch
fit:
	$(PYTHON) -m allcal fit-mismatch --device pfet_01v8 --unit $(PARAMS) --w 2,8,20 --l 1,4,10 --runs 40 --seed 7 --out $(FIT) --work build/fit/runs

# Size the unit source and cascode from the fit, for 0.37 % so that a redraw of the 40 Monte Carlo samples
# of the unit_sigma row fails in well under 1 % of cases
unit:
	$(PYTHON) -m allcal size unit --iunit 5u --sigma-rel 0.37% --vov 0.25 --cascode --fit $(FIT) --out $(UNIT) --work build/unit/runs

# Check the sized sigma against a fresh Monte Carlo
sigma:
	$(PYTHON) -m allcal check sigma --unit $(UNIT) --work build/sigma

# Check the bias cell's operating point over the corners and Iref range
bias: cells
	$(PYTHON) -m allcal check bias --cells build/cells --work build/check_bias

# Score both array layouts under threshold gradients and check the common-centroid centroids
placement:
	$(PYTHON) -m allcal check placement --build build/dac4 --unit $(UNIT)

# Check the n-tap guard ring around the source array with the own deck
guard-ring:
	$(PYTHON) -m allcal check guard-ring --build build/dac4

# Write the symbol, LEF and Verilog of the built dac4, which the sign-off compares with views/
views:
	$(PYTHON) -m allcal views dac4 --build build/dac4 --out build/views

# Write the datasheet from the last sign-off's report
datasheet:
	$(PYTHON) -m allcal datasheet dac4 --out build/views

# Run the tests alone
test:
	$(PYTHON) -m pytest -v -s tests

# Sign off what is built, once
signoff: cells array views
	$(SIGNOFF) run signoff/dac4.toml

# Sign off what is built, once, then run the own checks on the same build (make cells array views first)
verify:
	$(PYTHON) -m allcal verify dac4

# Whole flow of today
dac4: install fit unit cells array views verify datasheet

# Tests, a build from source, the one sign-off run in verify and the datasheet, each stage timed
check:
	@for stage in install test fit unit cells array views verify datasheet; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || { echo "stage $$stage failed after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s wall"; \
	done

# Run the unit and static benches at 500 samples at tt and -40, 27 and 125 C on the built dac4 (make build first),
# record the wall time, the cores and the commit, and write the statistics to doc/mc_long.rst (MC_PAGE)
MC_SAMPLES ?= 500
MC_JOBS ?= $(shell nproc)
MC_OUT ?= build/mc_long
MC_PAGE ?= doc/mc_long.rst
mc-long:
	@[ -f build/dac4/dac4.gds ] && [ -f build/dac4/dac4.spice ] || { echo "make mc-long: build/dac4 holds no dac4; run make build first" >&2; exit 1; }
	@start=$$(date +%s); commit=$$(git describe --always --dirty 2>/dev/null || echo unknown); \
	echo "make mc-long: $(MC_SAMPLES) samples at tt_m40, tt_27 and tt_125 on $(MC_JOBS) cores, commit $$commit"; \
	$(SIGNOFF) sim signoff/dac4.toml unit static --corner tt_m40,tt_27,tt_125 --samples $(MC_SAMPLES) -j $(MC_JOBS) --out $(MC_OUT) \
	  || { echo "make mc-long: signoff sim failed; see $(MC_OUT)" >&2; exit 1; }; \
	printf 'wall_s = %s\ncores = %s\ncommit = "%s"\nsamples = %s\n' "$$(( $$(date +%s) - start ))" "$(MC_JOBS)" "$$commit" "$(MC_SAMPLES)" > $(MC_OUT)/run.toml
	$(PYTHON) -m allcal report mc-long --runs $(MC_OUT) --out $(MC_PAGE)

clean:
	rm -rf build
