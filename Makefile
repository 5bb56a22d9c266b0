CONFIG ?= signoff/mldram.toml
CORNER ?= tt
BENCHES := function signal trim access droop energy wordline_driver

.PHONY: all logic tests ci signoff pending sweeps $(BENCHES) function-demo clean

all: logic

-include mk/logic.mk

$(BENCHES): logic
	signoff sim $(CONFIG) $@ --corner $(CORNER)

function-demo: logic
	signoff sim $(CONFIG) function --corner tt

tests:
	tclsh tests/trim/run.tcl

signoff: logic
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

sweeps:
	tools/sweeps/access_length.sh build/sweeps/access_length | tee build/sweeps/access_length.txt

ci:
	bash .ci/run

clean:
	rm -rf build
