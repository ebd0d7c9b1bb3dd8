# Layout of bls_sinkarray, the schematic netlist that LVS compares it with, and its picture.
# Included from the Makefile, or: make -f Makefile -f layout/rules.mk TARGET

layout_klayout = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout
layout: build/layout/bls_sinkarray.gds build/netlist/bls_sinkarray.spice

# drawn from the kit's PCells by one script; the GDS stays in build/
build/layout/bls_sinkarray.gds: layout/bls_sinkarray.py
	mkdir -p $(@D)
	$(layout_klayout) -rd out=$@ -r $< || { rm -f $@; exit 1; }

# the array with its leaf cell, as one schematic netlist
build/netlist/bls_sinkarray.spice: build/netlist/bls_column.spice spice/bls_sinkarray.spice
	mkdir -p $(@D)
	cat $^ > $@

# picture of the drawn layout for the documents (committed)
doc/bls_sinkarray_layout.png: layout/plot_layout.py build/layout/bls_sinkarray.gds
	$(layout_klayout) -rd gds=build/layout/bls_sinkarray.gds -rd out=$@ -r $<

# the pedestal and crosstalk benches of signoff/bls_sinkarray.toml, typed out by their generators
benches/pedestal.sp: benches/gen_pedestal.tcl
	tclsh $<

benches/crosstalk.sp: benches/gen_crosstalk.tcl
	tclsh $<

layout: benches/pedestal.sp benches/crosstalk.sp
