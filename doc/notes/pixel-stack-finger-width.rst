Finger width of the pixel's NMOS stack
======================================

The follower and the select device of bls_pixel share one active, drawn as a
two-finger nmos PCell whose middle diffusion is sfs. The first drawing gave
that PCell a w of 0.3 um, meant as the width of each finger. LVS then found
xmsf and xmsel at W=0.15 um against 0.3 um in the schematic, and DRC failed
Cnt.f, Gat.a, Gat.b and Gat.d at both gates.

The kit's PCell takes w as the total over all fingers. With 0.15 um fingers
it drew each channel between 0.3 um contact pads on a 0.57 um pitch, with
shorter gate ends, so the gate contacts that the script places for the
0.51 um pitch of 0.3 um fingers landed too close to the pads and to the other
gate.

The stack now takes w of 0.6 um with ng of 2, which draws two 0.3 um fingers
and matches the schematic.
