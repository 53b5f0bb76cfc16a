# Nepilo: build, test and sign-off. `make help` lists the targets.
PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: help build rtl model logic test pytest unit reset flow signoff blocks loop detector edge_gen_div inj_pulse_edge pvt plots coldstart_plot noise_plot results layout extract layout_plot clean

help:
	@echo "make build     build everything from source (RTL checks, co-simulation and unit benches)"
	@echo "make test      build, pytest, draw the core, then signoff run, whole, on nepilo.toml and osc_core.toml (its logic and reset benches run the unit bench and the reset test)"
	@echo "make unit      the logic's self-checking unit bench (tb/tb_ctrl.sv, Icarus)"
	@echo "make reset     the logic's reset test (tb/tb_reset.sv, Icarus): unknown_bits = N"
	@echo "make flow      the logic through the kit's stock OpenROAD flow (flow/flow.py, build/flow/): slack at slow and fast, route violations, area, power"
	@echo "make loop      the main job: the closed transistor loop at CORNER (default tt): lock, jitter, spur, power"
	@echo "make blocks    every block's deck, the tuning curves, the model's parameters and the model at CORNER"
	@echo "make detector  the divider chain and edge generator's window offset at CORNER"
	@echo "make edge_gen_div  the divider-framed edge generator's block deck (benches/blocks/edge_gen_div.sp) at CORNER"
	@echo "make inj_pulse_edge  the injection pulse generator at the reference edge: its block deck (benches/blocks/inj_pulse_edge.sp) at CORNER"
	@echo "make model     build the real-number model around the logic (Verilator, build/model/)"
	@echo "make logic     the logic's self-checking bench: its cases run the model (tests/cases/model_tt.params)"
	@echo "make pvt       the loop bench over process, supply and temperature, 14 points, 7 at once: docs/pvt.md (about 80 minutes on 8 cores)"
	@echo "make plots     the datasheet's plots (docs/*.png) from the last 'make loop' (or RUN=folder)"
	@echo "make coldstart_plot  the model's cold start (docs/cold_start_tt.png) from the last 'make blocks' (or RUN=folder)"
	@echo "make noise_plot  the noise budget's phase noise (docs/phase_noise_tt.png) from the last 'make blocks' at tt (or RUN=folder)"
	@echo "make results   the README's tables and the datasheet (docs/datasheet.md, whole) from the last 'make signoff' (RUN_NAME names the run)"
	@echo "make layout    the drawn oscillator core (layout/osc_core.py, the kit's PCells): build/layout/osc_core.gds"
	@echo "make extract   the drawing's extraction, merged by finger: build/layout/osc_core_merged.spice (both configurations simulate it)"
	@echo "make layout_plot  the layout and its picture docs/osc_core_layout.png (generated)"
	@echo "make clean     remove build/"

build: rtl model

# The logic: lint, synthesis with no latch, the clock-domain crossings of the flattened netlist
# (two flip-flops in series at every crossing's destination, buses Gray or handshaked:
# benches/crossings.py), the unit and reset benches and the co-simulation wrapper.
rtl:
	@mkdir -p $(BUILD)/rtl
	verilator --lint-only -Wall --top-module nepilo_ctrl rtl/*.sv
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang rtl/*.sv; synth -top nepilo_ctrl; select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$_SR_*; stat"
	TMPDIR=/tmp yosys -q -p "read_slang rtl/*.sv; synth -flatten -top nepilo_ctrl; write_json $(BUILD)/rtl/nepilo_ctrl.json"
	$(PYTHON) benches/crossings.py $(BUILD)/rtl/nepilo_ctrl.json nepilo_ctrl > $(BUILD)/rtl/crossings.log || { cat $(BUILD)/rtl/crossings.log; exit 1; }
	@tail -2 $(BUILD)/rtl/crossings.log
	iverilog -g2012 -Wall -Wno-timescale -s tb_ctrl -o $(BUILD)/rtl/tb_ctrl.vvp tb/tb_ctrl.sv rtl/*.sv
	iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o $(BUILD)/rtl/tb_reset.vvp tb/tb_reset.sv rtl/*.sv
	iverilog -g2012 -s nepilo_cosim -o $(BUILD)/rtl/nepilo_cosim.vvp benches/cosim/nepilo_cosim.sv rtl/*.sv

# The real-number model (model/) around the logic, built by Verilator.
model:
	$(PYTHON) -c 'import sys; sys.path.insert(0, "benches"); import model_run; print(model_run.build())'

logic:
	$(PYTHON) benches/logic_bench.py

unit: rtl
	vvp -n $(BUILD)/rtl/tb_ctrl.vvp

reset: rtl
	$(PYTHON) benches/reset_bench.py

# the logic through the stock OpenROAD flow (ORFS in $FLOW_HOME, 2 threads), its bench alone
flow:
	$(PYTHON) flow/flow.py

test: build pytest layout extract signoff

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run whole, each to its verdict; either failing fails the target
signoff:
	rc=0; signoff run signoff/nepilo.toml || rc=1; signoff run signoff/osc_core.toml || rc=1; exit $$rc

blocks:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/nepilo_bench.py blocks

loop:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/nepilo_bench.py loop

detector:
	$(PYTHON) benches/ngrun.py benches/detector.sp --corner $(CORNER)

# the divider-framed edge generator's block deck (one of the blocks bench's) alone at CORNER
edge_gen_div:
	$(PYTHON) benches/ngrun.py benches/blocks/edge_gen_div.sp --corner $(CORNER) --dir $(BUILD)/run/edge_gen_div.$(CORNER)

# the injection pulse generator at the reference edge: its block deck (one of the blocks
# bench's, benches/blocks/) alone at CORNER
inj_pulse_edge:
	$(PYTHON) benches/ngrun.py benches/blocks/inj_pulse_edge.sp --corner $(CORNER) --dir $(BUILD)/run/inj_pulse_edge.$(CORNER)

# longer than CI allows: its result, docs/pvt.md, is committed; one point a core
PVT_JOBS ?= 7
pvt: extract
	$(PYTHON) benches/pvt.py --jobs $(PVT_JOBS)

RUN ?= build/run/bench.tt
plots:
	$(PYTHON) docs/plots.py $(RUN)

coldstart_plot:
	$(PYTHON) docs/plots.py cold_start $(RUN)

noise_plot:
	$(PYTHON) budget/plot.py $(RUN)

results:
	$(PYTHON) docs/results.py build/signoff/nepilo/spec "$(RUN_NAME)"
	$(PYTHON) docs/results.py build/signoff/osc_core/spec "$(RUN_NAME)" osc_core
	$(PYTHON) docs/datasheet.py build/signoff "$(RUN_NAME)"

# The drawn core: KLayout runs the script with the kit's PCell library (SG13_dev).
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	@mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/osc_core.py -rd out=$(BUILD)/layout/osc_core.gds

# signoff's extraction of the drawing (Magic, capacitance only), its fingers merged into one
# instance a group with m (layout/merge_fingers.py): the netlist that both configurations
# simulate as osc_core (their extracted key); made anew from the current drawing every time
extract: layout
	signoff extract -D merged= signoff/osc_core.toml osc_core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/osc_core.spice $(BUILD)/layout/osc_core_merged.spice

layout_plot:
	@mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/osc_core.py -rd out=$(BUILD)/layout/osc_core.gds -rd png=docs/osc_core_layout.png

clean:
	rm -rf $(BUILD)
