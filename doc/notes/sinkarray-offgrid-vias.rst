Shield vias off the 5 nm grid
=============================

The first drawing of the shielded sink array failed the kit's grid check on
Via3 and Metal4 at 48 and 96 places. The vias that tie the Metal4 shields to
the Metal3 VSS plane were spread evenly along each shield and then moved
sideways in 0.3 um steps until they cleared every vertical G line, so their
positions came from a division and fell off the 5 nm drawing grid.

Each via's position is now rounded to 10 nm before it is moved.
