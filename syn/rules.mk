# sequencer rtl for d_cosim
# benches/seq_cosim.inc finds the vvp through the include written here, so
# decks work from any folder
build/rtl/bls_sequencer.vvp build/rtl/bls_sequencer_vvp.inc &: rtl/bls_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s bls_sequencer -o build/rtl/bls_sequencer.vvp rtl/bls_sequencer.sv
	echo '.param bls_sequencer_vvp="$(abspath build/rtl/bls_sequencer.vvp)"' > build/rtl/bls_sequencer_vvp.inc

# sequencer on sg13g2_stdcell
build/syn/bls_sequencer.spice build/syn/bls_sequencer.v &: rtl/bls_sequencer.sv syn/synth.tcl
	@mkdir -p build/syn
	yosys -q -l build/syn/synth.log -c syn/synth.tcl
