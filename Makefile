PYTHON ?= python3
PDK ?= sky130A
export PDK

# the tree's own sources ahead of any installed copy, so a patched copy of the project runs its own code
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

CONFIGS := signoff/primitives.toml
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set lvs_netlist 1; set undo_type memory'

PAIRS := pair_s pair_m pair_l pair_split_s pair_split_m pair_split_l
MIRRORS := mirror_s mirror_m mirror_l
SPEC := build/signoff/primitives/spec

.PHONY: all install layouts netlists lef lef-update views rings gmid sizes sizing-check sizing-mismatch noise-bound signoff test pytest doc clean

all: install views gmid signoff

install:
	$(PYTHON) -m pip install -q -e '.[test]'

views: layouts netlists lef

layouts:
	$(PYTHON) -m alnrfcells --out build/gds --devices build/devices

# xschem exits 1 without a netlist when HOME has no .xschem folder
netlists:
	mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -o build/xschem xschem/primitives/primitives.sch
	test -s build/xschem/primitives.spice

# lef/ holds the committed copies of build/lef, and only lef-update refreshes them
lef: layouts netlists
	$(PYTHON) -m alnrfcells.lef --gds build/gds --out build/lef --netlist build/xschem/primitives.spice

lef-update: lef
	mkdir -p lef
	rm -f lef/*.lef
	cp build/lef/*.lef lef/

# guard rings of every sized cell, closed and tied; a cell with no GDS fails
rings: layouts
	$(PYTHON) -m alnrfcells.ringcheck --built build/gds

# gm/ID table of the amplifier's devices, one ngspice run a corner, two at a time
gmid: build/gmid/table.csv

build/gmid/table.csv: benches/gmid/sweep.py
	$(PYTHON) benches/gmid/sweep.py --out build/gmid --jobs 2

# noise bound of the input stage at the first stage's 135 uA, by .noise at tt and the 85 C
# corners and by hand from the gm/ID table; a study, so not part of make test
NOISE_CORNERS := tt_hot ss_hot ff_hot sf_hot fs_hot
noise-bound: gmid
	@for topology in split_pair common_source current_reuse; do \
	    for corner in $(NOISE_CORNERS); do \
	        echo "$$topology $$corner"; \
	        $(PYTHON) benches/noise_bound/bound.py $$topology $$corner 135 || exit 1; \
	    done; \
	done
	$(PYTHON) -m alnrfcells.noise build/gmid/table.csv --need

# signoff takes one value a sample for a statistic, so the sigma rows of benches
# that hold several cells are worked out here
signoff: views
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(PYTHON) benches/sigma.py $(SPEC)/pair offset_signed_uv $(PAIRS)
	$(PYTHON) benches/sigma.py $(SPEC)/mirror ratio_error_signed_pct $(MIRRORS)

# sizes of rf_vga from the gm/ID table that make gmid writes; the file is committed, and
# tests/test_sizing.py holds it to a fresh one
sizes: gmid
	$(PYTHON) -m alnrfcells.sizing --table build/gmid/table.csv --out xschem/rf_vga/sizes.spice

# the schematic-level check of the sized stages at every corner, report in build/sizing
sizing-check:
	$(PYTHON) -m alnrfcells.sizecheck --out build/sizing

# 40 mismatch samples at tt and at ff_hot with the hot load drift, kept out of make test;
# its short report is committed
sizing-mismatch:
	mkdir -p doc/sizing
	$(PYTHON) -m alnrfcells.sizecheck --mismatch 40 --out build/sizing --report doc/sizing/mismatch.txt

pytest: views gmid
	$(PYTHON) -m pytest -q

test: install views rings gmid pytest signoff

# pictures and figure tables of the primitives manual, refreshed after a named run and
# committed; RUN names that run, for example RUN='the signoff run of ... of commit abc1234, 2027-01-05'
doc:
	@test -n "$(RUN)" || { echo "make doc: set RUN to name the run in build/signoff/primitives" >&2; exit 1; }
	$(PYTHON) doc/primitives/make.py build/signoff/primitives build/gds --run "$(RUN)"

clean:
	rm -rf build
