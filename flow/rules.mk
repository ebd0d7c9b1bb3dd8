# sequencer through the kit's OpenROAD flow, in build/flow
.PHONY: flow
flow: build/syn/bls_sequencer.v
	tclsh flow/run.tcl
