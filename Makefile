# ============================================================================
# Makefile  build, benches and tests of selfclock-receiver
# ============================================================================

PYTHON ?= python3
XSCHEM ?= xschem
BUILD  := build

CELLS  := $(basename $(notdir $(wildcard cells/*.sch)))
NETS   := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all deps cells kit channel channel-plot lane eye-plot test clean

all: cells kit channel

# ----------------------------------------------------------------------------
# Set-up, lane and tests
# ----------------------------------------------------------------------------

deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

lane: deps all
	signoff sim signoff/rx.toml lane --corner tt

# The eye plot is committed, so it is remade only on request, from the run
# folder that make lane leaves.
eye-plot:
	$(PYTHON) benches/plot_eye.py $(BUILD)/signoff/rx.sim.lane/spec/lane/tt doc/lane_eye_tt.png \
	  --title "Slicer-input eye, schematic lane at tt"

test: deps all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/rx.toml

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
# xschem exits 0 without a netlist when its HOME has no .xschem, so the rule
# gives it one and checks the output.

cells: $(NETS)

$(BUILD)/cells/%.spice: cells/%.sch xschemrc $(wildcard cells/*.sym)
	@mkdir -p $(BUILD)/cells $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) --rcfile xschemrc -n -s -q -x \
	  -o $(abspath $(BUILD)/cells) $< > $(BUILD)/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# The subcircuit is generated and never committed. The plot is committed, so
# it is remade only on request.

channel: $(BUILD)/channel/channel.sp

$(BUILD)/channel/channel.sp: model/channel.py
	@mkdir -p $(BUILD)/channel
	$(PYTHON) model/channel.py --spice $@

channel-plot:
	$(PYTHON) model/channel.py --spice $(BUILD)/channel/channel.sp --png doc/channel_loss.png

# ----------------------------------------------------------------------------
# Kit cells for benches
# ----------------------------------------------------------------------------

KIT_CELLS := INVx1_ASAP7_75t_R

kit: $(BUILD)/kit/cells.sp

$(BUILD)/kit/cells.sp: benches/kitcells.py
	@mkdir -p $(BUILD)/kit
	$(PYTHON) benches/kitcells.py $@ $(KIT_CELLS)

clean:
	rm -rf $(BUILD)
