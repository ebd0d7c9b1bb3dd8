Drawing the sink array
======================

bls_sinkarray is drawn by layout/bls_sinkarray.py (KLayout Python on the kit's
SG13_dev PCells), written to build/layout/bls_sinkarray.gds by
``make build/layout/bls_sinkarray.gds``, and judged by
``signoff run signoff/bls_sinkarray.toml``.

Floorplan
---------

Nine 38.6 um MIM capacitors sit in one row on a 40.4 um pitch, with the
switches, cascode and inverters of each column under its own capacitor along
the bottom edge (where OUT, SMP and BYP leave on Metal2) and the sinks in one
row of 20 units at the array centre: a dummy, the 18 halves in the mirrored
order 6 4 2 0 S 1 3 5 7 | 7 5 3 1 S 0 2 4 6, and a dummy. The capacitors,
left to right, hold columns 6 4 2 0 S 1 3 5 7, the same order. Each column's
two halves lie symmetrically about the array centre. G leaves each top plate
at its upper edge and comes down on Metal4 under its own capacitor, so it
runs under the VB plate and away from OUT and the control lines. The cell is
363.0 by 42.2 um; signoff reports 15,311 um2 against the 16,500 um2 budget.

DRC failures met while drawing
------------------------------

- M1.d (minimum Metal1 area 0.09 um2): 126 gate-contact and via landings of
  0.29 by 0.29 um (0.084 um2). The Metal1 landings are now 0.31 um square.
- M1.b (Metal1 space or notch): once the landings grew, the via stack that
  brings G onto the Metal1 strap between the switch rows stuck out of the
  0.3 um strap and left 0.12 um notches beside the dummy pair's pads. The
  strap is now 0.4 um tall, so the landing sits inside it.

After these two changes the kit's decks (main and maximal, as signoff runs
them) report no violation.

What LVS does not compare
-------------------------

netgen drops shorted devices on both sides, so the half-size dummy pairs
(dn, dp: source and drain on G) and the two dummy sink units (every terminal
on VSS) are not compared: netgen's summary matches 126 of the 146 devices of
the schematic, 14 in each column (signoff's lvs item counts 128).
They are drawn and extracted, and the extracted netlist that the benches
simulate holds them.

Picture
-------

doc/bls_sinkarray_layout.png is drawn by layout/plot_layout.py
(``make doc/bls_sinkarray_layout.png``) from build/layout/bls_sinkarray.gds:
the whole array on top and the centre slot, with the sink row, at four times
the scale below.
