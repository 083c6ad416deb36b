# itsy-slice: build the library and its reports (default), or sign it off (make test).
PY     ?= python3
JOBS   ?= $(shell nproc)
PYTEST ?= $(PY) -m pytest

.PHONY: all setup lib slice macro primitives reports test clean

all: setup lib slice macro primitives reports

# Python packages the project imports (gdstk, numpy, klayout, matplotlib,
# liberty-parser, pytest).  The EDA tools (magic, netgen, klayout, ngspice,
# yosys, openroad, sta, iverilog) and the kit under $PDK_ROOT come with the
# machine; setup lists them and fails if one is missing.
setup:
	$(PY) -m pip install --quiet -e '.[test]'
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

reports: lib
	$(PY) -m itsy_slice.reports

# sign-off: rebuild every cell from source into build/ (the committed views
# are compared with it, not overwritten), then run every check in parallel
test: setup
	$(PY) -m itsy_slice.library --jobs $(JOBS) --no-pictures
	$(PY) -m itsy_slice.slices --jobs $(JOBS)
	$(PY) -m itsy_slice.macro --widths 4 8 16
	$(PYTEST) -n $(JOBS) --dist loadgroup -q -p no:cacheprovider tests

clean:
	rm -rf build
