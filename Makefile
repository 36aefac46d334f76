# Ludex readout channel

SIGNOFF  ?= signoff
CONFIG   := signoff/channel.toml
CORNER   ?= typ
BUILD    := build
RTL      := rtl/sequencer_cosim.sv rtl/sequencer.sv
VVP      := $(BUILD)/rtl/sequencer.vvp

.PHONY: all setup rtl function bench tcl-test signoff test clean

all: rtl

# TOOLS
setup:
	@bash scripts/setup.sh

# LOGIC
rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $(RTL)

# BENCHES
function: setup rtl
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)
	@grep -E '^(slot|gain_v_per_pc|code_errors|residual_error_fc)' \
	    $(BUILD)/signoff/channel.sim.function/spec/function/$(CORNER)/run.log

bench: setup rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
tcl-test: setup
	tclsh tests/all.tcl

signoff: setup rtl
	bash scripts/signoff_all.sh

test: tcl-test signoff

clean:
	rm -rf $(BUILD)
