N-well tie too far from the sampling PMOS
=========================================

The first drawing of the shielded sink array failed LU.a (at most 20 um from
any P+ active in an n-well to an n-well tie) at 27 places. Each column had one
tie on its VDD rail, at the right end of its band, and the sampling PMOS at
the left end of the switches was 20.15 um from it. The booster's PMOS loads,
further left, were further still.

Each column now has a second tie on the VDD rail between the booster loads
and the switches, so every PMOS is within about 10 um of a tie.
