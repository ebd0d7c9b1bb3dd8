Metal3 area of the bus ports in the mux
=======================================

Once each BUS_k of bls_tmux climbed on Metal4 over a VSS line in its own
track, the sign-off run failed M3.d (minimum Metal3 area 0.144 um2) at 16
places, two in each slice.

Each bus keeps only two pieces of Metal3. One is the port stub at the bottom
edge, under the Via3 to the Metal4 line, and the other is the landing where
the Metal4 line comes down onto the stack at the bus strap. The first drawing
gave the stub a 0.2 um line with a square landing, about 0.13 um2, and left
the upper landing a bare 0.29 um square of 0.084 um2.

Both pieces are now drawn 0.29 by 0.5 um, 0.145 um2. The upper one reaches up
from the landing, where no other Metal3 runs, and the stub keeps 0.25 um from
the VSS line above it. The sign-off run of the fixed layout reports no DRC
violation.
