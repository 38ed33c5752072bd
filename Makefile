# ----------------------------------------------------------------------------
# Makefile   Build and check the PLL
# ----------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEM  ?= xschem
LEAVES  := $(basename $(notdir $(wildcard circuits/leaves/*.sch)))
LEVELS  := $(filter-out circuits/wires.spice,$(wildcard circuits/*.spice))
NETLIST := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists lint device-lists test lock-tt lock-full plots clean

all: netlists lint

# ------------------------------------------------------------ netlists ---
# xschem needs its own folder under HOME, and a memory undo store so that
# parallel runs do not collide.

netlists: $(NETLIST)

build/netlist/%.spice: circuits/leaves/%.sch $(wildcard xschem/devices/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*, see $@.log"; rm -f $@; exit 1; }

lint: $(NETLIST)
	$(PYTHON) tools/netlist_rules.py $(NETLIST) $(LEVELS)

# -------------------------------------------------------- device lists ---
# The lists in tests/cases/devices are the reference that test_sheets.py
# holds every sheet to. Renew them only for a change of circuit.

device-lists: $(NETLIST)
	$(PYTHON) tools/devices.py --out tests/cases/devices $(NETLIST)

# --------------------------------------------------------------- tests ---

test: all
	$(PYTHON) -m pytest -q tests

# --------------------------------------------------------------- loops ---

lock-tt: all
	signoff sim signoff/pll.toml loop --corner tt

lock-full: all
	$(PYTHON) benches/loop.py --full --corner tt --out build/lock_full

clean:
	rm -rf build

# --------------------------------------------------------------- plots ---
# Needs matplotlib. The transient plot reads the settling deck of the last
# standalone tt loop run (python3 benches/loop.py --corner tt --out build/loop_tt).

plots: all
	$(PYTHON) tools/plots.py --tuning
	$(PYTHON) tools/plots.py --transient build/loop_tt/settle
