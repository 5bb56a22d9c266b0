LOGIC_DIR := build/logic
LOGIC_PATTERNS := function signal words access energy trim
LOGIC_RTL := rtl/sequencer.sv
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: logic logic-test

logic: $(LOGIC_PATTERNS:%=$(LOGIC_DIR)/%.vvp) $(LOGIC_DIR)/sequencer_tb.vvp $(LOGIC_DIR)/model_tb.vvp \
       $(LOGIC_DIR)/sequencer_cosim.spice

logic-test: $(LOGIC_DIR)/sequencer_tb.vvp
	$(VVP) -n $<

$(LOGIC_DIR):
	mkdir -p $@

# one compiled file per pattern, loaded by ivlng inside d_cosim
$(LOGIC_PATTERNS:%=$(LOGIC_DIR)/%.vvp): $(LOGIC_DIR)/%.vvp: $(LOGIC_RTL) benches/logic/sequencer_cosim.sv | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -P'sequencer_cosim.PATTERN="$*"' -o $@ $^

$(LOGIC_DIR)/sequencer_tb.vvp: $(LOGIC_RTL) benches/logic/sequencer_tb.sv | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s sequencer_tb -o $@ $^

# the sequencer around the macro model at its nominal parameters
$(LOGIC_DIR)/model_tb.vvp: $(LOGIC_RTL) model/mldram.sv benches/logic/model_tb.sv | $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s model_tb -o $@ $^

# the wrapper with $ROOT resolved, for decks run outside signoff
$(LOGIC_DIR)/sequencer_cosim.spice: benches/include/sequencer_cosim.spice | $(LOGIC_DIR)
	sed 's|\$$ROOT|$(abspath .)|g' $< > $@
