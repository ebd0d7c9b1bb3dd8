# sequencer rtl for d_cosim
# benches/seq_cosim.inc includes the model line written here, so decks work from
# any folder. The path stands on the .model line itself, where signoff replaces it
# with a link in each run folder; ngspice would lower the case of a path carried
# by a .param. The include is rewritten on every make, so a moved clone gets its
# own path, and a deck without it stops at its include.
build/rtl/bls_sequencer.vvp: rtl/bls_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s bls_sequencer -o $@ $<

build/rtl/bls_sequencer_vvp.inc: build/rtl/bls_sequencer.vvp FORCE
	@rm -f $@
	test -r "$(abspath $<)"
	echo '.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$(abspath $<)"]' > $@

.PHONY: FORCE
FORCE:

# sequencer on sg13g2_stdcell
build/syn/bls_sequencer.spice build/syn/bls_sequencer.v &: rtl/bls_sequencer.sv syn/synth.tcl
	@mkdir -p build/syn
	yosys -q -l build/syn/synth.log -c syn/synth.tcl
