xschem_cells := bls_ref bls_column bls_tmux bls_pixel
xschem_netlists := $(xschem_cells:%=build/netlist/%.spice)
xschem_rc = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

.PHONY: netlists
netlists: $(xschem_netlists)

# leaf netlists
# the switch is top_is_subckt: xschem ignores top_subckt without a word and writes the cell
# as a commented-out .subckt under a top-level .end. it exits 1 with no netlist when it
# cannot create $HOME/.xschem, so that folder is made first.
# break.awk in xschem wraps lines past 130 characters; sed joins the continuations so every
# port stays on the .subckt line.
$(xschem_netlists): build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p $(@D) "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(xschem_rc) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $(@F) $< || { rm -f $@; exit 1; }
	sed -i -z 's/\n+ */ /g' $@
