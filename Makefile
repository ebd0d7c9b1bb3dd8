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

.PHONY: all sim test pytest signoff clean

all: $(NETLISTS) $(GENERATED) build/rtl/bls_sequencer.vvp build/syn/bls_sequencer.spice

include xschem/rules.mk
include syn/rules.mk

spice/bls_sinkarray.spice: spice/gen_sinkarray.tcl
	tclsh $<

benches/testpad.sp: benches/gen_testpad.tcl
	tclsh $<

sim: all
	signoff sim signoff/buslinesink.toml array --corner typical

pytest:
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(RUNS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build spec
