# Ludex readout channel

SIGNOFF  ?= signoff
CONFIG   := signoff/channel.toml
CORNER   ?= typ
BUILD    := build
RTL      := rtl/sequencer_cosim.sv rtl/sequencer.sv
VVP      := $(BUILD)/rtl/sequencer.vvp
BLOCKS   := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
MERGED   := preamp sampler follower bias
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
PARAMS   := model/params_typ.svh
RECORDS  := doc/records
PLOT_LIB := $(BUILD)/python

.PHONY: all setup rtl layout merged layout-png logic flow transfer trim-record plots function bench holes tcl-test signoff test clean

all: rtl layout merged

# TOOLS
setup:
	@bash scripts/setup.sh

# LOGIC
rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $(RTL)

logic:
	bash tb/run.sh

# LAYOUT
# Always redrawn, because it takes seconds and a planted fault edits a script in place.
# Magic reads stdin from /dev/null so that an error in the script ends the run.
layout: $(addprefix layout-,$(BLOCKS))

layout-%:
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl \
	    < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -s $(BUILD)/layout/$*.gds || { tail -20 $(BUILD)/layout/$*.log; exit 1; }

# EXTRACTED NETLISTS
# The channel's benches simulate each drawn block from Magic's extraction with its fingers
# merged back into the schematic's devices, which keeps every extracted capacitor at a fraction
# of the CPU time. A fault that moves a layout must run this target too.
merged: $(addprefix merged-,$(MERGED))

merged-%: layout-%
	@mkdir -p $(BUILD)/merged
	rm -f $(BUILD)/extracted/$*.spice $(BUILD)/merged/$*.spice
	$(SIGNOFF) extract layout/extract.toml $*
	tclsh tcl/merge.tcl spice/$*.spice $(BUILD)/extracted/$*.spice $(BUILD)/merged/$*.spice

layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(foreach block,core preamp sampler follower bias,$(BUILD)/layout/$(block).gds) \
	    doc/layout.png

# MODEL RECORDS
# The transfer runs the model with the parameters of one model bench run, kept in PARAMS.
transfer: setup
	tclsh tcl/transfer.tcl $(PARAMS) $(RECORDS)/transfer.csv

trim-record: setup
	tclsh tcl/trim_record.tcl $(PARAMS) $(RECORDS)/trim_model.csv

# PLOTS
# matplotlib is not on the machine, so it is installed into the build folder for the script.
plots: layout-png
	@test -d $(PLOT_LIB)/matplotlib || $(PYTHON_EXE) -m pip install -q --target $(PLOT_LIB) matplotlib
	PYTHONPATH=$(PLOT_LIB) $(PYTHON_EXE) scripts/plots.py $(RECORDS) doc

# DIGITAL FLOW
flow: setup
	bash flow/run.sh

# BENCHES
function: setup rtl layout merged
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)
	@grep -E '^(slot [0-9]|gain_v_per_pc|code_errors|residual_error_fc)' \
	    $(BUILD)/signoff/channel.sim.function/spec/function/$(CORNER)/run.log

bench: setup rtl layout merged
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# HOLE SWEEP
# Every hole row at every corner, longer than CI can hold. Its verdict, CPU and table are kept in
# doc/records/holes.md whatever the verdict, under the commit that ran them.
holes: setup rtl layout merged
	-python3 scripts/cpu_time.py $(SIGNOFF) run sweeps/holes.toml > $(BUILD)/holes.log 2>&1
	bash scripts/holes_record.sh $(BUILD)/holes.log $(BUILD)/signoff/holes/spec \
	    "$$(git rev-parse --short HEAD)" > $(RECORDS)/holes.md

# TESTS
tcl-test: setup
	tclsh tests/all.tcl

signoff: setup rtl layout merged
	bash scripts/signoff_all.sh

test: tcl-test signoff

clean:
	rm -rf $(BUILD)
