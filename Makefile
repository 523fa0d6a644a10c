# ---------------------------------------------------------------------------
# Makefile    Gemlin DLL build, benches and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
PYTHON   ?= python3
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/gemlin.toml

comma         := ,
CROSSINGS     := ss_m40C_1v14,ff_125C_1v14,ss_125C_1v14_bcs,ff_m40C_1v26_wcs
CROSS_BENCHES := bias line pump pd support

.PHONY: all setup netlist loop test signoff crossings clean

all: netlist

# ---------------------------------------------------------------------------
# Python packages the measurements and the model import
# ---------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

# ---------------------------------------------------------------------------
# Leaf netlists
# ---------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $(@F) $< || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Main job, tests and sign-off
# ---------------------------------------------------------------------------

LOOP_RUN := build/signoff/gemlin.sim.loop/spec/loop/tt_27C_1v20

# signoff sim exits 1 while a row of the loop bench is still open, so the
# run's own plot and figures decide whether the loop ran
loop: setup netlist
	-signoff sim $(CONFIG) loop --corner tt_27C_1v20
	@test -f $(LOOP_RUN)/lock_transient.png || { echo "the loop run wrote no plot"; exit 1; }
	@mkdir -p build/loop && cp $(LOOP_RUN)/lock_transient.png build/loop/
	@grep -h "^[a-z_0-9]* = " $(LOOP_RUN)/command.log
	@echo "lock transient: build/loop/lock_transient.png"

test: setup netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

# signoff sim exits 1 while a row is open, so the figure lines decide whether
# every bench ran at every crossing
crossings: netlist
	@mkdir -p build
	-signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j 3 --out build/signoff/crossings | tee build/crossings.log
	@for bench in $(CROSS_BENCHES); do for corner in $(subst $(comma), ,$(CROSSINGS)); do \
	  grep -q "^$$bench $$corner: [a-z_0-9]*=" build/crossings.log || \
	  { echo "no figures from $$bench at $$corner"; exit 1; }; done; done

clean:
	rm -rf build
