# ============================================================================
# Makefile  build, benches and tests of selfclock-receiver
# ============================================================================

PYTHON ?= python3
XSCHEM ?= xschem
BUILD  := build

CELLS  := $(basename $(notdir $(wildcard cells/*.sch)))
NETS   := $(CELLS:%=$(BUILD)/cells/%.spice)

.PHONY: all deps cells kit channel channel-plot rtl ami ami-example lane blocks eye-plot training-plot layout-plot \
        bathtub-plot model-params test test-pytest test-signoff-rx test-signoff-crossed \
        wire-load-study ring-noise lane-noise jtol clean

all: cells kit channel rtl ami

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

blocks: deps all
	signoff sim signoff/rx.toml blocks --corner tt

# Committed plots and the logic bench's parameter file are remade only on
# request, from the run folders that make lane and make blocks leave, or
# from lane runs at tt, ss and ff named by LANE_RUNS.
LANE_RUNS ?= $(BUILD)/signoff/rx.sim.lane/spec/lane
BLOCKS_RUNS ?= $(BUILD)/signoff/rx.sim.blocks/spec/blocks

eye-plot:
	$(PYTHON) benches/plot_eye.py $(LANE_RUNS)/tt doc/lane_eye_tt.png \
	  --title "Slicer-input eye, schematic lane at tt"

training-plot:
	$(PYTHON) benches/plot_training.py $(BUILD)/signoff/rx.sim.blocks/spec/blocks/tt/training.json \
	  doc/training_tt.png --title "Training from 10% above, model at tt"

model-params:
	$(PYTHON) benches/logic_params.py $(BUILD)/signoff/rx.sim.blocks/spec/blocks/tt/params.json \
	  tests/cases/model_params_tt.json

TRACKING_RUN ?= $(BUILD)/signoff/rx.sim.tracking/spec/tracking/tt

bathtub-plot:
	$(PYTHON) benches/plot_bathtub.py $(TRACKING_RUN)/params.json doc/bathtub_tt.png \
	  --peak $$(sed -n 's/^ctle_peak = //p' $(TRACKING_RUN)/command.log | tail -1) \
	  --phase-error $(TRACKING_RUN)/phase_error.npz \
	  --title "Bathtub at tt, model estimate with the loop's phase error"

# The logic's layout picture, from the flow run in FLOW_RUN (by default the
# folder of 'signoff sim signoff/rx.toml flow').
FLOW_RUN ?= $(BUILD)/signoff/rx.sim.flow/spec/flow/tt

layout-plot:
	$${PYTHON_EXE:?PYTHON_EXE is not set: it names the Python with the klayout module} \
	  flow/plot_layout.py $(FLOW_RUN)/work/results/asap7/rx_logic/base/6_final.gds doc/logic_layout.png

# The board team's example model, from the lane runs of
# 'signoff sim signoff/rx.toml lane --corner tt,ss,ff' at the trained tt code,
# with the ring noise that the blocks runs of
# 'signoff sim signoff/rx.toml blocks --corner tt,ss,ff' measured (the lane
# runs no noise runs).

ami-example:
	$(PYTHON) benches/ami_model.py $(LANE_RUNS)/tt/params_corrected.json \
	  $(LANE_RUNS)/ss/params_corrected.json $(LANE_RUNS)/ff/params_corrected.json \
	  --peak $$(sed -n 's/^ctle_peak = //p' $(LANE_RUNS)/tt/command.log | tail -1) --out ami \
	  --noise-from $(BLOCKS_RUNS)/tt/params.json $(BLOCKS_RUNS)/ss/params.json \
	  $(BLOCKS_RUNS)/ff/params.json \
	  --remade-by "make ami-example, from the lane and blocks runs of signoff sim signoff/rx.toml lane blocks --corner tt,ss,ff"

# ----------------------------------------------------------------------------
# Wire-load study
# ----------------------------------------------------------------------------
# Every margin at 0.15 fF and at 0.3 fF on every local net, three corners.
# A missed row stops no run, so each sim goes on to the table, which fails
# only where a figure is missing.

WIRE_LOADS   := 0.15 0.3
WIRE_BENCHES := frontend blocks mismatch lane

wire-load-study: deps all
	@mkdir -p $(BUILD)/wire
	@for load in $(WIRE_LOADS); do for bench in $(WIRE_BENCHES); do \
	  signoff sim signoff/rx.toml $$bench --corner tt,ss,ff -j 3 \
	    --out $(BUILD)/wire/$$load/$$bench --at wire_cap=$${load}e-15 \
	    > $(BUILD)/wire/$$load-$$bench.log 2>&1 || echo "$$bench at $$load fF: rows missed or run failed"; \
	done; done
	$(PYTHON) benches/wire_load.py $(BUILD)/wire/0.15 $(BUILD)/wire/0.3 > doc/wire_load_table.rst

# ----------------------------------------------------------------------------
# Ring noise cross-check
# ----------------------------------------------------------------------------
# Seeded trrandom sources of the impulse-sensitivity run's device noise, in
# 200 ns transients of the clocking block with its clock loads at tt. Each
# run costs about 2.3 CPU hours, so the eight seeds and the noiseless run,
# about 21 CPU hours, go four at a time.

RING_NOISE_SEEDS := 1 2 3 4 5 6 7 8
RING_NOISE_RUN   := $(BUILD)/ring_noise

# The transistor lane with seeded trrandom sources of the ring's and the DAC's
# noise, measured by the bench's own block runs. Not a CI gate.
lane-noise: deps all
	signoff sim signoff/rx_lane_noise.toml lane --corner tt,ss,ff

ring-noise: deps all
	signoff sim signoff/rx.toml blocks --corner tt --out $(RING_NOISE_RUN)/blocks \
	  > $(RING_NOISE_RUN).log 2>&1 || echo "blocks at tt: rows missed or run failed"
	$(PYTHON) benches/ring_noise.py \
	  $$(sed -n 's/^block runs of this corner: //p' $(RING_NOISE_RUN)/blocks/spec/blocks/tt/block_runs.txt) \
	  --out $(RING_NOISE_RUN)/tt --seeds $(RING_NOISE_SEEDS) --jobs 4 --doc doc/ring_noise.rst

# ----------------------------------------------------------------------------
# Jitter tolerance
# ----------------------------------------------------------------------------
# A search of the SJ amplitude at each frequency, every point a tracking run
# of the logic on the model of the tracking run at tt with its ring noise, up
# to three runs at a time. Not a CI gate.

JTOL_MHZ := 1 4 10 20 40
JTOL_RUN := $(BUILD)/jtol

jtol: deps rtl
	$(PYTHON) benches/jitter_tolerance.py $(TRACKING_RUN)/params.json --out $(JTOL_RUN) \
	  --mhz $(JTOL_MHZ) --run "signoff sim signoff/rx.toml tracking --corner tt"
	$(PYTHON) benches/plot_jtol.py $(JTOL_RUN)/jitter_tolerance.json doc/jitter_tolerance.png \
	  doc/jitter_tolerance.rst

# Each stage prints its wall time when it ends.
STAGE = t=$$(date +%s); trap 'echo "== stage $(1): $$(( $$(date +%s) - t )) s wall"' EXIT;

# The tests, at a lower priority, and the crossed corners' sign-off run beside
# the slice's sign-off; each target's output comes whole when it ends. A
# sign-off at a lower priority would miss its benches' time-outs. signoff
# starts make runs of its own (the flow's among them), so the jobserver's
# flags are not passed on.
test: deps all
	@$(MAKE) --no-print-directory -j3 -Otarget test-pytest test-signoff-rx test-signoff-crossed

NO_JOBSERVER = env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES

# signoff starts its jobs in the order of the rows that use them, so the
# flow, whose rows come late, gets a slot of its own at the start only with
# more jobs than the lanes', the mismatch and the blocks benches' nine; and
# it gives each of the five faults a fifth of the jobs, so fifteen let a
# fault's copy run the three corners of its row side by side.
SIGNOFF_JOBS ?= 15

test-pytest:
	@$(call STAGE,pytest) $(NO_JOBSERVER) nice -n 10 $(PYTHON) -m pytest -q tests

test-signoff-rx:
	@$(call STAGE,signoff rx) $(NO_JOBSERVER) signoff run -j $(SIGNOFF_JOBS) signoff/rx.toml

test-signoff-crossed:
	@$(call STAGE,signoff rx_crossed) $(NO_JOBSERVER) signoff run signoff/rx_crossed.toml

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
# Logic
# ----------------------------------------------------------------------------
# The benches compile the RTL themselves; this lint stops a build that
# carries a warning.

RTL := $(sort $(wildcard rtl/*.sv))

rtl: $(BUILD)/rtl/lint.stamp

$(BUILD)/rtl/lint.stamp: $(RTL)
	@mkdir -p $(BUILD)/rtl
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	verilator --lint-only -Wall --top-module lane_loop $(RTL)
	@touch $@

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
# IBIS-AMI library
# ----------------------------------------------------------------------------

ami: $(BUILD)/ami/librx_ami.so

$(BUILD)/ami/librx_ami.so: ami/rx_ami.cpp ami/rx_ami.map ami/Makefile
	$(MAKE) -C ami BUILD=$(abspath $(BUILD)/ami)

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
