PYTHON ?= python3
PDK ?= sky130A
export PDK

CONFIGS := signoff/primitives.toml
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set lvs_netlist 1; set undo_type memory'

.PHONY: all install layouts netlists views signoff test pytest clean

all: install views signoff

install:
	$(PYTHON) -m pip install -q -e '.[test]'

views: layouts netlists

layouts:
	$(PYTHON) -m alnrfcells --out build/gds --devices build/devices

# xschem exits 1 without a netlist when HOME has no .xschem folder
netlists:
	mkdir -p build/xschem "$(HOME)/.xschem"
	$(XSCHEM) -o build/xschem xschem/primitives/primitives.sch
	test -s build/xschem/primitives.spice

# lef/ holds the committed copies of build/lef, and only lef-update refreshes them
.PHONY: lef lef-update
views: lef

lef: layouts netlists
	$(PYTHON) -m alnrfcells.lef --gds build/gds --out build/lef --netlist build/xschem/primitives.spice

lef-update: lef
	mkdir -p lef
	rm -f lef/*.lef
	cp build/lef/*.lef lef/

PAIRS := pair_s pair_m pair_l pair_split_s pair_split_m pair_split_l
MIRRORS := mirror_s mirror_m mirror_l
SPEC := build/signoff/primitives/spec

# signoff takes one value a sample for a statistic, so the sigma rows of benches
# that hold several cells are worked out here
signoff: views
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(PYTHON) benches/sigma.py $(SPEC)/pair offset_signed_uv $(PAIRS)
	$(PYTHON) benches/sigma.py $(SPEC)/mirror ratio_error_signed_pct $(MIRRORS)

pytest: views
	$(PYTHON) -m pytest -q

test: install views pytest signoff

clean:
	rm -rf build

# pictures and figure tables of the primitives manual, refreshed after a named run and
# committed; RUN names that run, for example RUN='the signoff run of ... of commit abc1234, 2027-01-05'
.PHONY: doc
doc:
	@test -n "$(RUN)" || { echo "make doc: set RUN to name the run in build/signoff/primitives" >&2; exit 1; }
	PYTHONPATH=src $(PYTHON) doc/primitives/make.py build/signoff/primitives build/gds --run "$(RUN)"
