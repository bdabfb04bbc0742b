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

# guard rings of every sized cell, closed and tied; a cell with no GDS fails
.PHONY: rings
rings: layouts
	$(PYTHON) -m alnrfcells.ringcheck --built build/gds

test: install views pytest signoff
test: rings

clean:
	rm -rf build
