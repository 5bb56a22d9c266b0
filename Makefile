CONFIG ?= signoff/mldram.toml
CORNER ?= tt
BENCHES := function signal trim access droop energy wordline_driver control_driver

# make all builds what sign-off reads; each bench target runs one bench at one corner
.PHONY: all logic tests ci signoff pending sweeps crossed layout $(BENCHES) clean

all: logic layout build/gen/signal_measures.spice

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

# each block's shortest bench at the crossings of supply, temperature and passives, outside CI
CROSSED_BENCHES ?= wordline_driver control_driver droop access trim
crossed: all
	tools/crossed_corners.sh $(CROSSED_BENCHES)

# drawn blocks, written as GDS into build/layout/BLOCK/; the section reads the others' GDS, so it comes last
LAYOUT_BLOCKS := $(filter-out section,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))) \
                 $(filter section,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Magic exits 0 after a script error, so a block whose GDS was not written again fails here
layout:
	for block in $(LAYOUT_BLOCKS); do \
	  mkdir -p build/layout/$$block; rm -f build/layout/$$block/$$block.gds; \
	  $(MAGIC) layout/$$block.tcl < /dev/null > build/layout/$$block.log 2>&1 || exit 1; \
	  test -s build/layout/$$block/$$block.gds || { tail -5 build/layout/$$block.log; exit 1; }; \
	done

ci:
	bash .ci/run

clean:
	rm -rf build
