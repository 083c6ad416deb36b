# itsy-slice: build the library and its reports (default), or sign it off (make test).
PY     ?= python3
JOBS   ?= $(shell env -u OMP_NUM_THREADS nproc)
PYTEST ?= $(PY) -m pytest
# the checkout's own code, never a site-wide install that another clone could shadow
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
export OMP_NUM_THREADS := 1

.PHONY: all setup lib slice macro primitives reports datasheets sweep characterize compare pathcheck secondbench targets release test clean

all: setup lib slice macro primitives reports datasheets

# Python packages the project imports (gdstk, numpy, klayout, matplotlib,
# liberty-parser, pytest), read from pyproject.toml; the package itself is not
# installed (PYTHONPATH=src above).  The EDA tools (magic, netgen, klayout, ngspice,
# yosys, openroad, sta, iverilog) and the kit under $PDK_ROOT come with the
# machine; setup lists them and fails if one is missing.
setup:
	$(PY) -m pip install --quiet $$($(PY) scripts/dependencies.py)
	$(PY) -c "import sys; from itsy_slice.verify.tools import check_tools; sys.exit(check_tools())"

# every row cell from its description: GDS + PNG in build/, the small views
# (LEF, Verilog, CDL, roles.json) regenerated into build/views and copied to lib/
lib:
	$(PY) -m itsy_slice.library --jobs $(JOBS) --update-committed

# the full-adder bit slice and its sleep cells: GDS in build/slice, views to lib/itsy_slice
slice: lib
	$(PY) -m itsy_slice.slices --jobs $(JOBS) --update-committed

# the N-bit ripple-carry macro from the slice: GDS in build/macro, 8-bit views to lib/itsy_macro
macro: slice
	$(PY) -m itsy_slice.macro --widths 4 8 16 --update-committed --png

primitives:
	$(PY) -m itsy_slice.primitives.sweep build/primitives

# the sizing sweep of every gate (pre-layout, then the chosen sizes on the extraction): reports/sweeps
sweep: lib
	$(PY) -m itsy_slice.characterize.sweep --jobs $(JOBS)
	$(PY) -m itsy_slice.characterize.sweep --confirm --jobs $(JOBS)

# Liberty at tt/ss/ff and the bench records of our cells (lib/itsy_sc/liberty; measured: 25 min
# with --jobs 4 on a busy 8-core machine)
characterize: lib
	$(PY) -m itsy_slice.characterize.ourlib --jobs $(JOBS)

# reports/*.md: areas, SDPL swing, our gates beside the kit (gates.md), the slice beside fa_1 (slice.md);
# reports/parasitics.json: every net's rc capacitance against an independent C-only extraction
reports: lib slice macro
	$(PY) -m itsy_slice.capcheck --jobs $(JOBS)
	$(PY) -m itsy_slice.reports
	$(PY) -m itsy_slice.characterize.compare --jobs $(JOBS)
	$(PY) -m itsy_slice.characterize.slicereport --jobs $(JOBS)
	$(PY) -m itsy_slice.targets

# the path check (issue 25): two chains of our cells placed and routed by OpenROAD, ngspice on the
# cells' extractions with the SPEF's wires against OpenSTA at tt and ss (timing, report_power), per
# SDPL cell the energy gap: reports/pathcheck.{json,md}, then the targets
pathcheck: lib
	$(PY) -m itsy_slice.pathcheck
	$(PY) -m itsy_slice.targets

# every Liberty entry of every cell at every corner against the second bench (src/itsy_slice/secondbench,
# no code of characterize/): reports/second_bench.{json,md}, then the targets (measured: 10 min, 3 jobs)
secondbench: lib slice
	$(PY) -m itsy_slice.secondbench --jobs $(JOBS); status=$$?; $(PY) -m itsy_slice.targets; exit $$status

# reports/targets.md: every stated target with its measured value from the committed records
targets:
	$(PY) -m itsy_slice.targets

# cut a release (tag v<version>): refused while reports/targets.md has a row not met
release:
	$(PY) -m itsy_slice.targets --release
	git tag -a v$$($(PY) -c "import tomllib; print(tomllib.load(open('pyproject.toml', 'rb'))['project']['version'])") -m "itsy-slice release"

# one page per cell, the slice and its sleep cells: reports/datasheets
datasheets: reports
	$(PY) -m itsy_slice.characterize.datasheet

# the itsy-slice macro against the same RTL on sky130_fd_sc_hd (issue 8): both
# reference blocks rebuilt by ORFS, same bench at tt/ss/ff -> reports/comparison.md
# (exit 3, report marked INCOMPLETE, if the macro build left no GDS/model/LEF)
compare: setup macro
	ITSY_JOBS=$(JOBS) $(PY) -m itsy_slice.compare
	$(PY) -m itsy_slice.targets

# sign-off: rebuild every cell from source into build/ (the committed views
# are compared with it, not overwritten), then run every check in parallel
test: setup
	$(PY) -m itsy_slice.library --jobs $(JOBS) --no-pictures
	$(PY) -m itsy_slice.slices --jobs $(JOBS)
	$(PY) -m itsy_slice.macro --widths 4 8 16
	$(PYTEST) -n $(JOBS) --dist loadgroup -q -p no:cacheprovider --durations=15 tests

clean:
	rm -rf build
