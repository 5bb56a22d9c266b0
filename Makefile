CONFIG ?= signoff/mldram.toml
CORNER ?= tt
BENCHES := function signal trim access droop energy wordline_driver control_driver

# make all builds what sign-off reads; each bench target runs one bench at one corner
.PHONY: all logic tests ci signoff pending sweeps $(BENCHES) clean

all: logic build/gen/signal_measures.spice

# the signal bench's measures, compared with the committed copy by sign-off
build/gen/signal_measures.spice: tools/signal_measures.tcl
	mkdir -p build/gen
	tclsh $< > $@

include mk/logic.mk

$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

tests: logic
	tclsh tests/trim/run.tcl
	python3 tests/cpu_time/run.py
	vvp -n build/logic/sequencer_tb.vvp +strict

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

sweeps:
	tools/sweeps/access_length.sh build/sweeps/access_length | tee doc/sweeps/access_length.txt

ci:
	bash .ci/run

clean:
	rm -rf build
