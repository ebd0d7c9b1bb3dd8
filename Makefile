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

.PHONY: all sim test pytest signoff clean plots signoff-path

# signoff resolves the project's physical path and splits it at a space, so every target
# that runs it stops here first; the rest of the build takes such a path
ifneq ($(words $(CURDIR)),1)
signoff-path:
	@echo "error: the project path '$(CURDIR)' holds a space, which signoff cannot take; clone the project under a path without spaces to run signoff" >&2
	@exit 1
else
signoff-path:
endif

all: $(NETLISTS) $(GENERATED) build/netlist/bls_column_open.spice build/rtl/bls_sequencer_vvp.inc \
     build/syn/bls_sequencer.spice layout

include xschem/rules.mk
include syn/rules.mk
include layout/rules.mk
include model/rules.mk
include flow/rules.mk

spice/bls_sinkarray.spice: spice/gen_sinkarray.tcl
	tclsh $<

benches/testpad.sp: benches/gen_testpad.tcl
	tclsh $<

# the column with its booster loop opened, for the booster bench
build/netlist/bls_column_open.spice: benches/gen_booster_open.tcl build/netlist/bls_column.spice
	tclsh $<

# a missed row still ends in exit 0 once the bench has printed its figures; a
# bench that fails to run, or a row that cannot be judged, fails the target
sim: signoff-path all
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

signoff: signoff-path all
	@status=0; for config in $(RUNS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: signoff-path pytest signoff

clean:
	rm -rf build spec
