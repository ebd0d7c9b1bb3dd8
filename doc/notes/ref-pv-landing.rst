Metal2 area at the top of the vs string
=======================================

The first DRC run of bls_ref, made while the script was drawn in parts,
failed M2.d (minimum Metal2 area 0.144 um2) at one place, the Via1 on the top
pad of the vs string, where pv leaves the unit array. Its Metal2 landing of
0.29 um square (0.084 um2) stood alone, since the riser that takes pv up to
mpv had not been drawn yet.

The riser now starts on that landing and runs on Metal2 up to the pv track of
the channel, so the landing is part of a longer wire. A landing that ends in
no wire takes the 0.4 um pad of a stack instead.
