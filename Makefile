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

.PHONY: all netlist loop test signoff crossings clean

all: netlist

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

loop: netlist
	$(PYTHON) -m gemlin.loop --corner tt_27C_1v20 --plot doc/plots/lock_transient.png

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

crossings: netlist
	@echo "crossing runs are not built yet (signoff/pending lists them)"; exit 1

clean:
	rm -rf build
