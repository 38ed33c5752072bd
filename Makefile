# ----------------------------------------------------------------------------
# Makefile   Build and check the PLL
# ----------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEM  ?= xschem
LEAVES  := $(basename $(notdir $(wildcard circuits/leaves/*.sch)))
LEVELS  := $(filter-out circuits/wires.spice,$(wildcard circuits/*.spice))
NETLIST := $(LEAVES:%=build/netlist/%.spice)

PDK_ROOT ?= $(error PDK_ROOT is not set)

.PHONY: all netlists lint test lock-tt lock-full plots clean

all: build/.spiceinit netlists lint

# ----------------------------------------------------------- spiceinit ---
# For ngspice runs by hand: SPICE_USERINIT_DIR=build ngspice -b deck.sp.
# Every bench writes its own into its run folder.

build/.spiceinit:
	@mkdir -p $(@D)
	@test -f $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi || { echo "no BSIM-CMG model under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	printf 'osdi %s\nset num_threads=1\n' $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi >$@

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
