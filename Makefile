# bugtick build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
RTL := rtl/bugtick_wake.sv rtl/bugtick_clock_gate.sv rtl/bugtick_ctrl.sv rtl/bugtick_seq.sv rtl/bugtick_logic.sv

.PHONY: all netlists sheets logic deps test wake wake-mismatch flow plots clean

all: netlists logic

# Netlist each leaf cell as a subcircuit
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Write the generated sheets again from their scripts
GENERATED := delay term codedrv strongarm chopper smpload mux
sheets:
	for name in $(GENERATED); do python3 cells/gen/$$name.py > cells/bugtick_$$name.sch; done

# Compile the logic for d_cosim, alone and inside the wake bench's frame source
logic: $(BUILD)/logic/bugtick_logic.vvp $(BUILD)/logic/bugtick_wake_frames.vvp

$(BUILD)/logic/bugtick_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s bugtick_logic $(RTL)

$(BUILD)/logic/bugtick_wake_frames.vvp: $(RTL) benches/bugtick_wake_frames.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s bugtick_wake_frames $(RTL) benches/bugtick_wake_frames.sv

# Install the Python packages that the measurements and tests import
deps:
	@python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check numpy pytest

# Run the wake bench at typical
wake: all deps
	signoff sim signoff/bugtick.toml wake --corner tt

# Run the wake bench at tt over three mismatch draws, outside CI (about 60 CPU minutes)
wake-mismatch: all deps
	signoff sim signoff/outside/wake_mismatch.toml wake --corner tt -j 3 --out $(BUILD)/signoff/wake_mismatch

# Draw the datasheet's wake plot from the typical fast-rate run of `make wake`
WAKE_RAW ?= $(BUILD)/signoff/bugtick.sim.wake/spec/wake/tt_slow_rate_0/wake.raw
plots:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots/wake_lock.py $(WAKE_RAW) doc/wake_lock_tt.png "Wake and lock at tt, 12.288 MHz (schematic)"

# Take the controller through the OpenROAD flow
flow:
	mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) python3 flow/run_flow.py

test: all deps
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
