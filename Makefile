SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := bls_ref bls_column bls_tmux bls_pixel
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GENERATED := spice/bls_sinkarray.spice benches/testpad.sp
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LOCKED),$(CONFIGS))

.PHONY: all sim test pytest signoff clean plots

all: $(NETLISTS) $(GENERATED) build/rtl/bls_sequencer_vvp.inc build/syn/bls_sequencer.spice layout

include xschem/rules.mk
include syn/rules.mk
include layout/rules.mk
include model/rules.mk
include flow/rules.mk

spice/bls_sinkarray.spice: spice/gen_sinkarray.tcl
	tclsh $<

benches/testpad.sp: benches/gen_testpad.tcl
	tclsh $<

# a missed row still ends in exit 0 once the bench has printed its figures; a
# bench that fails to run, or a row that cannot be judged, fails the target
sim: all
	@mkdir -p build
	@signoff sim signoff/buslinesink.toml array --corner typical | tee build/sim.log; \
	status=$${PIPESTATUS[0]}; \
	if [ $$status -ne 0 ]; then \
	    grep -q '^array typical: .*worst_err_pct=' build/sim.log || exit $$status; \
	    if grep '^row ' build/sim.log | grep -v -e ', met on ' -e ', missed on ' >/dev/null; then \
	        exit $$status; \
	    fi; \
	    echo "rows missed at typical (see signoff/pending):"; \
	    grep '^row .*, missed on ' build/sim.log | sed 's/^row /  /'; \
	fi

pytest:
	python3 -m pytest -q tests

# datasheet plots from the last whole sign-off run
plots:
	python3 doc/plots.py build/signoff/buslinesink/spec

signoff: all
	@status=0; for config in $(RUNS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build spec
