# ----------------------------------------------------------------------------
# Makefile   Build and check the PLL
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := build/venv
XSCHEM  ?= xschem
LEAVES  := $(basename $(notdir $(wildcard circuits/leaves/*.sch)))
LEVELS  := $(filter-out circuits/wires.spice circuits/wires_double.spice,$(wildcard circuits/*.spice))
NETLIST := $(LEAVES:%=build/netlist/%.spice)
LOADED  := build/netlist/divider.spice

KIT     := asap7/models/osdi/bsimcmg.osdi $(foreach corner,TT SS FF,asap7/models/ngspice/7nm_$(corner).pm)
CORNER  ?= tt
CORNERS := $(shell awk '/^\[\[corner\]\]/ { block = 1; next } block && /^name/ { gsub(/[" ]/, ""); sub(/^name=/, ""); print; block = 0 }' signoff/pll.limits.toml)

.PHONY: all kit venv netlists lint device-lists test lock lock-full model-params plots plots-doc clean fw reset-test logic wires-double crossings deadzone flow example \
        finload-check deck-osc osc-ends

# ------------------------------------------------------------- corner ---
# Checked as the Makefile is read, so that a mistyped corner stops before
# anything is built or any run folder is cleared.

ifneq ($(filter lock,$(MAKECMDGOALS)),)
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error CORNER=$(CORNER) is not a corner of signoff/pll.limits.toml, use one of: $(or $(CORNERS),none found))
endif
endif

all: kit build/.spiceinit netlists lint

# ---------------------------------------------------------------- kit ---
# Checked on every run, because PDK_ROOT can change between runs while
# build/.spiceinit stays.

kit:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set; it must name the folder that holds asap7"; exit 1; }
	@missing=""; for file in $(KIT); do test -f "$$PDK_ROOT/$$file" || missing="$$missing $$file"; done; \
	test -z "$$missing" || { echo "PDK_ROOT=$$PDK_ROOT lacks the asap7 model files:$$missing"; exit 1; }
	@echo "kit: asap7 model files found under $$PDK_ROOT"

# ----------------------------------------------------------- spiceinit ---
# For ngspice runs by hand: SPICE_USERINIT_DIR=build ngspice -b deck.sp.
# Every bench writes its own into its run folder.

build/.spiceinit: kit
	@mkdir -p $(@D)
	printf 'osdi %s\nset num_threads=1\n' "$$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" >$@

# ------------------------------------------------------------ netlists ---
# xschem needs its own folder under HOME, and a memory undo store so that
# parallel runs do not collide.

netlists: $(NETLIST) $(LOADED)

# Every netlist with transistors gets the per-fin device load of
# tools/finload.py, whose values are in the wire-load files. The divider
# level is hand-written, so its loaded copy is built here too, and benches
# include build/netlist/divider.spice.

build/netlist/%.spice: circuits/leaves/%.sch $(wildcard xschem/devices/*.sym) xschem/xschemrc tools/finload.py benches/merge.py
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*, see $@.log"; rm -f $@; exit 1; }
	@$(PYTHON) tools/finload.py $@ $@ || { rm -f $@; exit 1; }

build/netlist/divider.spice: circuits/divider.spice tools/finload.py benches/merge.py
	@mkdir -p $(@D)
	$(PYTHON) tools/finload.py $< $@

lint: $(NETLIST) $(LOADED)
	$(PYTHON) tools/netlist_rules.py $(NETLIST) $(LOADED) $(filter-out circuits/divider.spice,$(LEVELS))

# -------------------------------------------------------- device lists ---
# The lists in tests/cases/devices are the reference that test_sheets.py
# holds every sheet to. Renew them only for a change of circuit.

device-lists: $(NETLIST)
	$(PYTHON) tools/devices.py --out tests/cases/devices $(NETLIST)

# ---------------------------------------------------------------- venv ---
# The tests, the main job, the logic bench and the plots import numpy,
# pytest, cocotb and matplotlib, which are installed into build/venv on
# first use. The stamp follows this file, so a package added here is
# installed on the next run. The venv is made afresh, because one left by
# another Python would mix the two.

venv: $(VENV)/.installed

$(VENV)/.installed: Makefile
	/usr/bin/python3 -m venv --clear $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest cocotb matplotlib
	touch $@

# --------------------------------------------------------------- tests ---

test: all venv
	PATH="$(abspath $(VENV))/bin:$$PATH" $(VENV)/bin/python3 -m pytest -q tests

# --------------------------------------------------------------- loops ---
# The main job: the block figures and the settling deck at one corner. The
# in-lock run and the model agreement are left to the sign-off run.

lock: all venv
	PATH="$(abspath $(VENV))/bin:$$PATH" $(VENV)/bin/python3 -u benches/loop.py --settling --corner $(CORNER) --out build/lock_$(CORNER)

lock-full: all
	$(PYTHON) benches/loop.py --full --corner tt --out build/lock_full

example: all
	$(PYTHON) examples/run_example.py --out build/example

# ----------------------------------------------------------------- osc ---
# deck-osc writes the include of benches/decks/osc_band.sp and a .spiceinit
# into build/deck-osc, for a run by hand at CORNER and BAND (TEMP is the
# corner's own unless given).
#
# osc-ends runs the osc bench at every corner, each run at both temperature
# ends. signoff sim exits 1 on a missed row, which is no failure here, so
# each run's values.csv is kept either way and a missing figure fails the
# table.

BAND ?= 0

deck-osc: all
	$(PYTHON) benches/osc.py --corner $(CORNER) --deck $(BAND) $(if $(TEMP),--temp $(TEMP)) --out build/deck-osc

osc-ends: all
	@rm -rf build/osc-ends
	@for corner in $(CORNERS); do \
	    mkdir -p build/osc-ends/$$corner; \
	    signoff sim signoff/pll.toml osc --corner $$corner >build/osc-ends/$$corner/sim.log 2>&1; \
	    echo "osc-ends: $$corner, signoff sim exit $$?, see build/osc-ends/$$corner/sim.log"; \
	    cp build/signoff/pll.sim.osc/spec/values.csv build/osc-ends/$$corner/ || exit 1; \
	done
	$(PYTHON) tools/osc_ends.py --out build/osc-ends/table.txt build/osc-ends $(CORNERS)

# --------------------------------------------------------------- wires ---
# Every row at every corner with the wire loads doubled. The report is kept
# in build/wires_double, and doc/wires.rst records it beside the sign-off
# run at 0.15 fF. A row that fails here is a finding, so the verdict is
# printed and kept but the copy is made either way.

wires-double: all
	signoff run -j 4 --only spec -D wire_load=wires_double signoff/pll.toml; \
	status=$$?; rm -rf build/wires_double; cp -r build/signoff/pll build/wires_double; exit $$status

# ------------------------------------------------------------ per-fin ---
# Rings of the kit's extracted cells against their CDL, bare and with the
# per-fin load of circuits/wires.spice, at every corner, and their input
# capacitance at tt beside the kit's Liberty (read from the ORFS asap7
# platform under FLOW_HOME, because PDK_ROOT holds no Liberty). Recorded in
# Wire-load margins, section 2. The kit text stays in build/finload.

FINCELLS := INVx1 INVx2 INVx4 INVx8 NAND2xp5

finload-check: kit
	$(PYTHON) tools/kit_cells.py --out build/finload $(FINCELLS)
	$(PYTHON) benches/finload.py --out build/finload $(FINCELLS)
	$(PYTHON) benches/finload.py --out build/finload --pin --corner tt $(FINCELLS)
	$(PYTHON) tools/kit_cells.py --liberty tt $(FINCELLS)

# ----------------------------------------------------------- crossings ---
# Block benches between the sign-off corners, recorded in doc/crossings.rst.

crossings: all
	$(PYTHON) tools/crossings.py --out build/crossings

deadzone: all
	$(PYTHON) tools/deadzone.py --out build/deadzone

# --------------------------------------------------------------- model ---
# The model's parameter sets for the logic bench, from block runs at each
# corner outside sign-off.

model-params: all
	$(PYTHON) benches/model.py --corner tt --params tests/cases/model_tt.json
	$(PYTHON) benches/model.py --corner ss --params tests/cases/model_ss.json
	$(PYTHON) benches/model.py --corner ff --params tests/cases/model_ff.json

clean:
	rm -rf build

# --------------------------------------------------------------- logic ---
# The logic bench needs cocotb from build/venv.

CC      ?= gcc
RTL     := $(addprefix rtl/,pll_ctrl.sv regs.sv sequencer.sv band_search.sv \
           pump_trim.sv freq_counter.sv lock_detect.sv)

fw: build/fw/libpllfw.so

build/fw/libpllfw.so: fw/pll_fw.c fw/pll_fw.h
	@mkdir -p $(@D)
	$(CC) -O2 -fPIC -shared -std=c11 -Wall -Wextra -Werror -o $@ fw/pll_fw.c

reset-test: $(RTL) tb/tb_reset.sv
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_reset.vvp -s tb_reset tb/tb_reset.sv $(RTL)
	vvp -n build/logic/tb_reset.vvp

logic: fw venv
	PATH="$(abspath $(VENV))/bin:$$PATH" $(VENV)/bin/python3 benches/logic.py

# ---------------------------------------------------------------- flow ---
# The ORFS flow of pll_ctrl alone, into build/flow. The flow bench runs the
# same script and reads its reports.

flow:
	bash flow/run.sh placed && bash flow/run.sh routed

# --------------------------------------------------------------- plots ---
# Needs matplotlib in build/venv. The transient plot reads the settling deck
# of the last standalone tt loop run (python3 benches/loop.py --corner tt
# --out build/loop_tt), and the phase-noise plot the tt parameter set of
# make model-params. Each plot names the revision checked out, so the runs
# must be of that revision, or tools/plots.py is run by hand with
# --revision. plots-doc writes over the plots in doc/.

PLOTS := --tuning --transient build/loop_tt/settle --phase-noise tests/cases/model_tt.json

plots: all venv
	$(VENV)/bin/python3 tools/plots.py $(PLOTS) --out build/plots

plots-doc: all venv
	$(VENV)/bin/python3 tools/plots.py $(PLOTS) --doc
