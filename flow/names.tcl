# plain instance names for the SPEF
# the tree builder names its buffers after the clock net, here in[0], with
# bare brackets. write_spef escapes them and read_spef then finds no such
# instance, so the first clock nets stay partly unannotated. Brackets that
# are escaped already are left alone.
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    set plain [regsub -all {(^|[^\\])[][]} $name {\1_}]
    set plain [regsub -all {(^|[^\\])[][]} $plain {\1_}]
    if {$plain ne $name && ![$inst rename $plain]} {
        error "cannot rename $name to $plain"
    }
}
