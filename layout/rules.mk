# Layouts of the drawn blocks, their LEF abstracts, the schematic netlist of the array and the pictures.
# Included from the Makefile, or: make -f Makefile -f layout/rules.mk TARGET

# The kit's PCell library rewrites its via_stack module through one fixed file in /tmp each
# time KLayout starts, so two KLayout runs that start together can break each other's PCells.
# Every KLayout run here takes one lock for that reason.
layout_klayout = flock /tmp/sg13g2_pycell.lock env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout_magic = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

drawn_cells := $(patsubst layout/%.py,%,$(filter-out layout/plot_layout.py,$(wildcard layout/bls_*.py)))
drawn_gds := $(drawn_cells:%=build/layout/%.gds)
drawn_lef := $(drawn_cells:%=build/lef/%.lef)

.PHONY: layout
layout: $(drawn_gds) $(drawn_lef) build/netlist/bls_sinkarray.spice

# each block drawn from the kit's PCells by a script of its own; the GDS stays in build/
$(drawn_gds): build/layout/%.gds: layout/%.py layout/sg13.py
	mkdir -p $(@D)
	$(layout_klayout) -rd out=$@ -r $< || { rm -f $@; exit 1; }

# magic exits 0 when it cannot read the GDS, so the LEF's MACRO line is looked for
$(drawn_lef): build/lef/%.lef: build/layout/%.gds layout/write_lef.tcl
	mkdir -p $(@D)
	rm -f $@
	LEF_GDS=$< LEF_CELL=$* LEF_OUT=$(basename $@) $(layout_magic) layout/write_lef.tcl > $(@D)/$*.log 2>&1
	grep -q '^MACRO $*$$' $@ || { echo "error: no LEF of $* (see $(@D)/$*.log)" >&2; rm -f $@; exit 1; }

# the array with its leaf cell, as one schematic netlist
build/netlist/bls_sinkarray.spice: build/netlist/bls_column.spice spice/bls_sinkarray.spice
	mkdir -p $(@D)
	cat $^ > $@

# pictures of the drawn layouts for the documents (committed)
layout_pictures := $(drawn_cells:%=doc/%_layout.png)
.PHONY: layout-pictures
layout-pictures: $(layout_pictures)

$(layout_pictures): doc/%_layout.png: layout/plot_layout.py build/layout/%.gds
	$(layout_klayout) -rd gds=build/layout/$*.gds -rd out=$@ -r $<

# the pedestal and crosstalk benches of signoff/bls_sinkarray.toml, typed out by their generators
benches/pedestal.sp: benches/gen_pedestal.tcl
	tclsh $<

benches/crosstalk.sp: benches/gen_crosstalk.tcl
	tclsh $<

layout: benches/pedestal.sp benches/crosstalk.sp
