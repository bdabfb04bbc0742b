PYTHON ?= python3
PDK ?= sky130A
export PDK

# every Python step runs in a virtual environment under build/, made from PYTHON with its
# site-packages visible, so a klayout module that the machine has is reused
VENV := build/venv
PY := $(VENV)/bin/python3

# the tree's own sources ahead of any installed copy, so a patched copy of the project runs its own code
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

STAGES := stage1 stage2 stage3 stage4 stage5
CONFIGS := signoff/primitives.toml signoff/edge_sizes.toml signoff/stages.toml signoff/rf_vga.toml
# xschem keeps only the last --tcl option, so a call that needs more settings repeats these in its own
XSCHEM_SETTINGS := set lvs_netlist 1; set undo_type memory
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: all install layouts stages stage-netlists netlists schematic-update edge-sizes lef lef-update views rings gmid sizes sizing-check sizing-mismatch node-capacitance node-capacitance-check noise-bound signoff test pytest doc clean

all: install views gmid signoff

install: $(VENV)/installed

# a missing venv module stops here, never falling back to the system's site-packages
$(VENV)/installed: pyproject.toml
	@$(PYTHON) -c 'import venv, ensurepip' 2>/dev/null || { \
	    echo "make: $(PYTHON) cannot make a virtual environment: its venv module or ensurepip is missing" >&2; \
	    echo "make: install python3-venv (Debian, Ubuntu: apt-get install python3-venv) or set PYTHON" >&2; \
	    exit 1; }
	$(PYTHON) -m venv --system-site-packages $(VENV)
	if $(PY) -c "$$KLAYOUT_FOUND" 2>/dev/null; then \
	    $(PY) -m pip install -q --no-deps -e . && \
	    $(PY) -m pip install -q $$($(PY) -c "$$TEST_EXTRAS"); \
	else \
	    $(PY) -m pip install -q -e '.[test]'; \
	fi
	touch $@

# pip cannot see a klayout that a distribution's package put on the path (it has no
# metadata), so where the environment imports one recent enough, only the other dependencies and the
# test extras are added
export KLAYOUT_FOUND := import klayout.db as db; assert tuple(map(int, db.__version__.split(".")[:2])) >= (0, 28)
export TEST_EXTRAS := import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(*[name for name in project["dependencies"] if not name.startswith("klayout")], *project["optional-dependencies"]["test"])

views: layouts stages netlists lef edge-sizes stage-netlists

layouts: | $(VENV)/installed
	$(PY) -m alnrfcells --out build/gds --devices build/devices

# the five stage cells of rf_vga at the sizes of xschem/rf_vga/sizes.spice
stages: | $(VENV)/installed
	$(PY) -m alnrfcells.stage --out build/stages/gds --devices build/devices

# xschem exits 1 without a netlist when HOME has no .xschem folder; rf_vga is netlisted from the
# build's sized views, which come ahead of the committed copies on the library path. rf_vga takes
# xschem's simulation format, because its LVS format drops mult, and the kit scales each device's
# mismatch by mult, so a device of 64 fingers would simulate with the mismatch of one.
RF_VGA := build/xschem/rf_vga
netlists: | $(VENV)/installed
	mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) --tcl '$(XSCHEM_SETTINGS)' -o build/xschem xschem/primitives/primitives.sch
	test -s build/xschem/primitives.spice
	$(PY) -m alnrfcells.schematic --out $(RF_VGA)
	rm -f build/xschem/rf_vga.spice
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set XSCHEM_LIBRARY_PATH $(CURDIR)/$(RF_VGA)/sized:$$XSCHEM_LIBRARY_PATH' -o build/xschem $(RF_VGA)/rf_vga.sch
	test -s build/xschem/rf_vga.spice

# xschem/rf_vga/sized holds the committed copies of the build's sized views, and only schematic-update
# refreshes them
schematic-update: netlists
	rm -rf xschem/rf_vga/sized
	cp -r $(RF_VGA)/sized xschem/rf_vga/sized

# the cells of tests/cases/edge_sizes.toml, with wrapper symbols of the families' schematics
EDGE := build/edge_sizes
edge-sizes: | $(VENV)/installed
	$(PY) -m alnrfcells --cases tests/cases/edge_sizes.toml --out $(EDGE)/gds --devices build/devices
	$(PY) -m alnrfcells.wrappers tests/cases/edge_sizes.toml --out $(EDGE)/xschem --top edge_sizes
	mkdir -p "$(HOME)/.xschem"
	$(XSCHEM) --tcl '$(XSCHEM_SETTINGS); append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(EDGE)/xschem' -o $(EDGE) $(EDGE)/xschem/edge_sizes.sch
	test -s $(EDGE)/edge_sizes.spice

# lef/ holds the committed copies of build/lef, and only lef-update refreshes them
lef: layouts stages netlists | $(VENV)/installed
	$(PY) -m alnrfcells.lef --gds build/gds --out build/lef --netlist build/xschem/primitives.spice
	$(PY) -m alnrfcells.lef stage1 stage2 stage3 stage4 stage5 --gds build/stages/gds --out build/lef \
	    --netlist build/xschem/rf_vga.spice

lef-update: lef
	mkdir -p lef
	rm -f lef/*.lef
	cp build/lef/*.lef lef/

# guard rings of every sized cell and of the stage cells, closed and tied; a cell with no GDS fails
rings: layouts stages | $(VENV)/installed
	$(PY) -m alnrfcells.ringcheck --built build/gds build/stages/gds/stage1.gds build/stages/gds/stage2.gds \
	    build/stages/gds/stage3.gds build/stages/gds/stage4.gds build/stages/gds/stage5.gds

# gm/ID table of the amplifier's devices, one ngspice run a corner, two at a time
gmid: build/gmid/table.csv

build/gmid/table.csv: benches/gmid/sweep.py | $(VENV)/installed
	$(PY) benches/gmid/sweep.py --out build/gmid --jobs 2

# noise bound of the input stage at the first stage's 135 uA, by .noise at tt and the 85 C
# corners and by hand from the gm/ID table; a study, so not part of make test
NOISE_CORNERS := tt_hot ss_hot ff_hot sf_hot fs_hot
noise-bound: gmid | $(VENV)/installed
	@for topology in split_pair common_source current_reuse; do \
	    for corner in $(NOISE_CORNERS); do \
	        echo "$$topology $$corner"; \
	        $(PY) benches/noise_bound/bound.py $$topology $$corner 135 || exit 1; \
	    done; \
	done
	$(PY) -m alnrfcells.noise build/gmid/table.csv --need

signoff: views
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# sizes of rf_vga from the gm/ID table that make gmid writes and the node capacitance of the drawn
# stage cells; the file is committed, and tests/test_sizing.py holds it to a fresh one
SIZE_PLAN := resize32_18
sizes: gmid | $(VENV)/installed
	$(PY) -m alnrfcells.sizing --table build/gmid/table.csv --capacitance xschem/rf_vga/node_capacitance.toml \
	    --plan $(SIZE_PLAN) --out xschem/rf_vga/sizes.spice

# capacitance of the stage outputs from the extracted stage cells at ff_hot; the file is committed
node-capacitance: stage-netlists gmid | $(VENV)/installed
	$(PY) -m alnrfcells.nodecap --extracted build/extracted --sizes xschem/rf_vga/sizes.spice \
	    --table build/gmid/table.csv --corner ff_hot --out xschem/rf_vga/node_capacitance.toml

# Magic's rc netlists of the stage cells, and the copies with ideal supplies that their testbench runs
stage-netlists: stages netlists | $(VENV)/installed
	signoff extract signoff/stages.toml $(STAGES) -D reduced=
	$(PY) -m alnrfcells.reduce $(STAGES:%=build/extracted/%.spice) --out build/stages/extracted

# the loop's stop: the drawn stage cells must give the capacitance that the sizes were made for
node-capacitance-check: stage-netlists gmid | $(VENV)/installed
	$(PY) -m alnrfcells.nodecap --extracted build/extracted --sizes xschem/rf_vga/sizes.spice \
	    --table build/gmid/table.csv --corner ff_hot --check

# the schematic-level check of the sized stages at every corner, report in build/sizing
sizing-check: | $(VENV)/installed
	$(PY) -m alnrfcells.sizecheck --out build/sizing

# 40 mismatch samples at tt and at ff_hot with the hot load drift, kept out of make test;
# its short report is committed
sizing-mismatch: | $(VENV)/installed
	mkdir -p doc/sizing
	$(PY) -m alnrfcells.sizecheck --mismatch 40 --out build/sizing --report doc/sizing/mismatch.txt

pytest: views gmid | $(VENV)/installed
	$(PY) -m pytest -q

test: install views rings gmid node-capacitance-check pytest signoff

# pictures and figure tables of the primitives manual, refreshed after a named run and
# committed; RUN names that run, for example RUN='the signoff run of ... of commit abc1234, 2027-01-05'
doc: | $(VENV)/installed
	@test -n "$(RUN)" || { echo "make doc: set RUN to name the run in build/signoff/primitives" >&2; exit 1; }
	$(PY) doc/primitives/make.py build/signoff/primitives build/gds --run "$(RUN)"

clean:
	rm -rf build
