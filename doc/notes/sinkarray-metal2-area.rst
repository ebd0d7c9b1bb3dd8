Metal2 area at the sink row's VSS stacks
========================================

The first drawing of the shielded sink array failed M2.d (minimum Metal2
area 0.144 um2) at 11 places, each lower device of a sink (mnb) and both ends
of the row's VSS rail. Their via stacks from Metal1 up to the Metal3 VSS plane
used the 0.29 um landings of a plain via, 0.084 um2 on Metal2, where nothing
else on Metal2 joins them.

These stacks now take the 0.4 um landings (0.16 um2) that the script already
uses for stacks that end in no wire.
