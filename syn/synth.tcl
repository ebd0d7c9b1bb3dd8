# yosys -c syn/synth.tcl

set top bls_sequencer
set root [file dirname [file dirname [file normalize [info script]]]]
set build $root/build/syn
file mkdir $build

set pdk_root /opt/pdk
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
}
set cells $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $cells/spice/sg13g2_stdcell.spice

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# read
yosys read_liberty -lib $liberty
yosys read_slang --top $top --blackboxed-module bls_clock_gate $root/rtl/bls_sequencer.sv

# bls_clock_gate stays a black box and becomes the kit's gate; the kit marks
# sg13g2_lgcp_1 dont_use, which only keeps the mapper from picking it itself
yosys chtype -map bls_clock_gate sg13g2_lgcp_1
yosys hierarchy -check -top $top

# synthesise, keeping the hand-picked state and gray encodings
yosys synth -top $top -flatten -nofsm
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys tee -o $build/$top.stat stat -liberty $liberty

# verilog netlist
yosys write_verilog -noattr -noexpr $build/$top.v

# spice port names, eight columns and the spare
set inputs {clk rst_n test byp csel0 csel1 csel2}
set outputs {}
foreach group {smp bypc lsel} {
    for {set k 0} {$k < 9} {incr k} {
        lappend outputs $group$k
    }
}
lappend outputs calen paden ready pre

yosys splitnets -ports -format _
yosys rename -hide w:*
yosys opt_clean -purge
yosys cd $top
set bit 0
foreach name $inputs {
    yosys rename in_$bit $name
    incr bit
}
set bit 0
foreach name $outputs {
    yosys rename out_$bit $name
    incr bit
}
yosys cd

# cell pins in the order of the kit's subcircuits
# yosys orders a liberty cell's pins as the liberty lists them, which is not
# the subcircuit order, so the black boxes are redeclared from the spice file.
set output_pins {}
set cell ""
foreach line [split [read_text $liberty] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
        set cell $name
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} {
        set pin $name
    } elseif {[regexp {^\s*direction\s*:\s*"?output"?} $line]} {
        dict lappend output_pins $cell $pin
    }
}

set stubs ""
foreach line [split [read_text $cell_spice] \n] {
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        continue
    }
    set signal_ports [lrange $ports 0 end-2]
    if {[lrange $ports end-1 end] ne {VDD VSS} || [llength $signal_ports] == 0} {
        continue
    }
    set outs {}
    if {[dict exists $output_pins $name]} {
        set outs [dict get $output_pins $name]
    }
    append stubs "(* blackbox *)\nmodule $name ([join $signal_ports {, }]);\n"
    foreach port $signal_ports {
        append stubs "  [expr {$port in $outs ? "output" : "input"}] $port;\n"
    }
    append stubs "endmodule\n\n"
}
write_text $build/sg13g2_stdcell_spice_order.v $stubs
yosys read_verilog -lib -overwrite $build/sg13g2_stdcell_spice_order.v

# spice netlist
yosys write_spice -neg VSS -pos VDD $build/$top.body.spice

# kit cells take their supplies last
set body {}
foreach line [split [read_text $build/$top.body.spice] \n] {
    if {[string match {\**} $line] || [string trim $line] eq ""} {
        continue
    }
    if {[string match -nocase X* $line]} {
        set words [regexp -all -inline {\S+} $line]
        set line [join [linsert $words end-1 VDD VSS]]
    }
    lappend body $line
}
file delete $build/$top.body.spice

set ports [concat $inputs $outputs VDD VSS]
set netlist "* $top on sg13g2_stdcell\n\n"
append netlist ".subckt ${top}_cells $ports\n"
append netlist [join $body \n]
append netlist "\n.ends ${top}_cells\n"
write_text $build/$top.spice $netlist
