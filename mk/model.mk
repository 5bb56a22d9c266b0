MODEL_DIR := build/model

.PHONY: model

model: $(MODEL_DIR)/signal_tb.vvp

$(MODEL_DIR):
	mkdir -p $@

$(MODEL_DIR)/signal_tb.vvp: $(LOGIC_RTL) model/mldram.sv benches/model/signal_tb.sv | $(MODEL_DIR)
	$(IVERILOG) -g2012 -Wall -s signal_tb -o $@ $^
