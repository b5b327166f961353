# ============================================================================
# Makefile  builds logic views and slice layout, runs the converter
# ============================================================================

PYTHON        ?= python3
PDK_ROOT      ?= /opt/pdk
CELL_LIB      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY       := $(CELL_LIB)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS         := $(CELL_LIB)/spice/sg13g2_stdcell.spice
# The logic instantiates kit cells, so every Icarus compile of it reads the
# cell models, as libraries so that only the cells used are elaborated.
ICARUS_CELLS  := -l $(CELL_LIB)/verilog/sg13g2_stdcell.v -l $(CELL_LIB)/verilog/sg13g2_udp.v
LOGIC_NETLIST ?= build/flow/adc_logic.v
CONFIGS       := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp
export PDK_ROOT

.PHONY: all logic logic-bench logic-reset synth flow model layout plot datasheet sine test pytest signoff crossings clean

all: logic model layout sine

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
# The logic's retiming delay line and output XORs are kit cells, so every
# Icarus build takes the kit's cell models. Icarus warns about their
# specify blocks, which it does not use here; the warnings go to a log.
logic: build/logic/adc_logic build/flow/adc_logic_gates.spice build/logic/thermometer_load.spice build/stress/hbt_nodes.txt

build/logic/adc_logic: rtl/adc_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $< $(ICARUS_CELLS) 2> $@.log || (cat $@.log; exit 1)

# synthesis alone, for a quick cell count
synth: build/logic/adc_logic.json

build/logic/adc_logic.json build/logic/adc_logic_gates.v &: rtl/adc_logic.sv rtl/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) yosys -q -l build/logic/synth.log -c rtl/synth.tcl

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# Routes the logic, times it at the slow and fast Liberty corners, runs the
# gate-level SDF check and writes the SPICE netlist that the power bench
# includes.
flow: build/flow/adc_logic_gates.spice

build/flow/adc_logic_gates.spice build/flow/adc_logic.v &: rtl/adc_logic.sv rtl/adc_logic.sdc $(wildcard flow/*) tools/gates_to_spice.py
	flow/run.sh build/flow

# Bench and reset test, as signoff runs them. The reset test runs the RTL
# and the routed netlist.
logic-bench:
	$(PYTHON) bench/logic/run_logic.py bench --folder build/logic/bench

logic-reset: $(LOGIC_NETLIST)
	$(PYTHON) bench/logic/run_logic.py reset --netlist $(LOGIC_NETLIST) --folder build/logic/reset

# The converter bench carries the heaviest thermometer line of the routed
# logic. Its wire is 100 um of Metal2 at the ihp-sg13g2 flow platform's
# 0.169 fF/um.
build/logic/thermometer_load.spice: $(LOGIC_NETLIST) tools/thermometer_load.py
	$(PYTHON) tools/thermometer_load.py $(LOGIC_NETLIST) --liberty $(LIBERTY) --cells $(CELLS) \
	    --wire-um 100 --wire-ff-per-um 0.169 --output $@

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# The model bench compiles its own image in each run folder; this one is
# built so that a broken model stops the build.
model: build/model/adc_model

build/model/adc_model: model/adc_model_tb.sv model/adc_model.sv rtl/adc_logic.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^ $(ICARUS_CELLS) 2> $@.log || (cat $@.log; exit 1)

# ----------------------------------------------------------------------------
# Slice layout
# ----------------------------------------------------------------------------
# The kit's PCell library writes preprocessed modules to TMPDIR under fixed
# names, so each build keeps its own folder.
layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.py
	@mkdir -p $(@D) build/layout/pcells
	TMPDIR=$(abspath build/layout/pcells) $(PYTHON) layout/slice.py $@

plot: doc/slice_layout.png

# Tables and curves of the datasheet from the last signoff run of adc.toml.
# RUN names that run in the tables, for example RUN="the CI run of 1234abc".
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/adc --name "$(RUN)"

doc/slice_layout.png: build/layout/slice.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

# ----------------------------------------------------------------------------
# Device lists for the stress bench
# ----------------------------------------------------------------------------
# The slice is simulated from its extracted layout, whose inner nets and
# devices carry the extractor's names, so its list comes from that netlist.
build/extracted/slice.spice: build/layout/slice.gds spice/slice.spice spice/preamp.spice spice/ms_latch.spice spice/cml2cmos.spice signoff/slice.toml
	signoff extract signoff/slice.toml slice

# Magic writes each MOS finger as a device of its own, which made the
# converter benches far slower than the schematic. The converter simulates
# the extraction with its fingers merged back and the shorted dummies
# dropped, every parasitic capacitor kept.
build/extracted/slice_merged.spice: build/extracted/slice.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< --output $@

build/stress/hbt_nodes.txt: $(wildcard spice/*.spice) tools/devices.py build/extracted/slice_merged.spice
	@mkdir -p $(@D)
	$(PYTHON) tools/devices.py spice/adc_core.spice --top adc_core --instance xadc --output-dir build/stress \
	    --replace slice=build/extracted/slice_merged.spice

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------
sine: logic layout
	signoff sim signoff/adc.toml sine --corner tt
	@echo "codes, one a cycle:"
	@tail -n +2 build/signoff/adc.sim.sine/spec/sine/tt/codes.txt | awk '{printf "%d ", $$2} END {print ""}'

test: logic model pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Corner crossings, outside CI
# ----------------------------------------------------------------------------
# Three runs at a time, because the crossings are run beside other work.
crossings: logic
	signoff run -j 3 crossings/adc_crossings.toml

clean:
	rm -rf build
