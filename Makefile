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
RTL      := $(sort $(wildcard rtl/*.sv))

.PHONY: all setup netlist layout loop test logic synth cdc flow signoff crossings pd start supply-steps model-cases datasheet clean

all: netlist

# ---------------------------------------------------------------------------
# Python packages the measurements and the model import
# ---------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib cocotb klayout

# ---------------------------------------------------------------------------
# Leaf netlists
# ---------------------------------------------------------------------------

netlist: $(NETLISTS) build/netlist/vcdl.spice

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $(@F) $< || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

# The drawn line's schematic: its leaf cells and the level that joins them
LINE_LEAVES := build/netlist/vcdl_bias.spice build/netlist/vcdl_stage.spice build/netlist/band_load.spice

build/netlist/vcdl.spice: $(LINE_LEAVES) spice/vcdl.spice
	cat $^ > $@

# ---------------------------------------------------------------------------
# Drawn line
# ---------------------------------------------------------------------------

MAGICRC       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/layout/vcdl.gds build/layout/vcdl_merged.spice doc/plots/vcdl_layout.png

# Magic keeps running on a Tcl error, so the fresh GDS decides. The script
# runs finish.py on each GDS that holds the bias.
build/layout/vcdl.gds: layout/vcdl.tcl layout/finish.py
	@mkdir -p $(@D)
	@rm -f build/layout/*.gds
	PYTHON_EXE=$(LAYOUT_PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) layout/vcdl.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "vcdl.gds: EXTBlock in" build/layout/magic.log || { tail -n 20 build/layout/magic.log; echo "Magic wrote no finished GDS"; rm -f $@; exit 1; }

# Magic's netlist of the drawn line with its parallel fingers merged, which
# both sign-off configurations simulate
build/layout/vcdl_merged.spice: build/layout/vcdl.gds build/netlist/vcdl.spice gemlin/merge.py layout/extract.toml
	signoff extract layout/extract.toml vcdl
	$(PYTHON) -m gemlin.merge build/extracted/vcdl.spice $@ || { rm -f $@; exit 1; }

doc/plots/vcdl_layout.png: build/layout/vcdl.gds layout/plot.py
	$(LAYOUT_PYTHON) layout/plot.py $< $@

# ---------------------------------------------------------------------------
# Controller
# ---------------------------------------------------------------------------

logic: setup
	$(PYTHON) -m gemlin.logic

# Generic gates only: a latch, an unknown cell or a missing module fails
SYNTH := read_slang $(RTL) --top gemlin_ctrl;
SYNTH += hierarchy -check -top gemlin_ctrl;
SYNTH += synth -top gemlin_ctrl -flatten;
SYNTH += check -assert;
SYNTH += select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*;
SYNTH += select -assert-none t:* t:$$_* %d;
SYNTH += tee -q -o build/synth/stat.txt stat;
SYNTH += write_verilog -noattr build/synth/gemlin_ctrl.v

synth: build/synth/gemlin_ctrl.v

build/synth/gemlin_ctrl.v: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -p '$(SYNTH)' || { rm -f $@; exit 1; }
	@grep -E "cells$$|_DFF" build/synth/stat.txt

# Every crossing between hclk and the ref_clk family through a synchroniser
cdc:
	$(PYTHON) -m gemlin.cdc

# The stock OpenROAD flow at the kit's slow and fast corners, on one core
flow:
	$(PYTHON) -m gemlin.flow_bench

# ---------------------------------------------------------------------------
# Main job, tests and sign-off
# ---------------------------------------------------------------------------

LOOP_RUN := build/signoff/gemlin.sim.loop/spec/loop/tt_27C_1v20

# signoff sim exits 1 while a row of the loop bench is still open, so the
# run's own plot and figures decide whether the loop ran
loop: setup netlist layout
	-signoff sim $(CONFIG) loop --corner tt_27C_1v20
	@test -f $(LOOP_RUN)/lock_transient.png || { echo "the loop run wrote no plot"; exit 1; }
	@mkdir -p build/loop && cp $(LOOP_RUN)/lock_transient.png build/loop/
	@grep -h "^[a-z_0-9]* = " $(LOOP_RUN)/command.log
	@echo "lock transient: build/loop/lock_transient.png"

# ---------------------------------------------------------------------------
# Model parameter sets and the detector bench
# ---------------------------------------------------------------------------

MODEL_CORNERS := tt_27C_1v20 ss_125C_1v14 ff_m40C_1v26
MODEL_RUN     := build/signoff/model_cases
MODEL_JOBS    ?= 2
comma         := ,
empty         :=
space         := $(empty) $(empty)

# signoff sim exits 1 while a row of the model bench is open, so each
# corner's parameter file decides whether its run finished
model-cases: setup netlist layout
	-signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(MODEL_JOBS) --out $(MODEL_RUN)
	@for corner in $(MODEL_CORNERS); do \
	  run=$(MODEL_RUN)/spec/model/$$corner; \
	  test -f $$run/parameters.json || { echo "the model bench wrote no parameters at $$corner"; exit 1; }; \
	  cp $$run/parameters.json tests/cases/model_$$corner.json; \
	  grep -h "^[a-z_0-9]* = " $$run/command.log | sed "s/^/$$corner: /"; \
	done
	cp $(MODEL_RUN)/spec/model/tt_27C_1v20/phase_noise.png doc/plots/phase_noise.png

pd: setup netlist layout
	signoff sim benches/pd.toml pd --corner tt_27C_1v20

# The transistor loop with a 20 mV supply step of each sign 100 ns after the
# controller's lock, at the slow and the typical corner, outside CI (about
# 3,700 s of processor time a corner). Each run prints whether the lock flag
# held and the host read the sticky loss bit clear.
SUPPLY_CORNERS := ss_125C_1v14,tt_27C_1v20
SUPPLY_RUN     := build/supply_steps

supply-steps: setup netlist layout
	-signoff sim benches/pd.toml supply_step --corner $(SUPPLY_CORNERS) -j 2 --out $(SUPPLY_RUN)
	@for corner in $(subst $(comma),$(space),$(SUPPLY_CORNERS)); do \
	  log=$(SUPPLY_RUN)/spec/supply_step/$$corner/command.log; \
	  grep -q "^supply_steps_held = " $$log 2>/dev/null || { echo "the supply-step run at $$corner did not finish"; exit 1; }; \
	  grep -h "^supply step\|^supply_steps_held\|^band" $$log | sed "s/^/$$corner: /"; \
	done

# the held levels and release steps of the pumps, and the line's start level
start: setup netlist layout
	signoff sim benches/pd.toml preset line_start --corner tt_27C_1v20 --samples 0

test: setup netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/vcdl.toml
	signoff run $(CONFIG)

# Each block's shortest bench once at every crossing, outside CI. signoff sim
# exits 1 while a row is missed there, so the summary reports what it found.
CROSSINGS         := benches/crossings.toml
CROSSING_BENCHES  := bias pump pump_cm preset cm support pd line line_start
CROSSING_CORNERS  := ss_m40C_1v14,ff_125C_1v14,ss_125C_1v14_bcs,ff_m40C_1v26_wcs
CROSSING_JOBS     ?= 4

crossings: setup netlist layout
	@mkdir -p build
	-signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	  -j $(CROSSING_JOBS) --out build/crossings 2>&1 | tee build/crossings.log
	$(PYTHON) -m gemlin.crossings build/crossings $(CROSSINGS) doc/crossings.rst $(CROSSING_BENCHES)

# Tables of doc/datasheet.rst from the sign-off run in build/signoff
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=\"CI run at commit ...\""; exit 1; }
	$(PYTHON) -m gemlin.datasheet "$(RUN)"

clean:
	rm -rf build
