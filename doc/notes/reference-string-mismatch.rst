Bypass mean spread with a one-string reference
==============================================

A reference of two unit devices in series, the column's own sink, matches the
columns at every corner. Its mismatch, however, moves all nine columns at
once. In eight mismatch draws at typical (the kit's mos_tt_mismatch library,
seeds 1 to 8, plain ngspice, schematic) the bypass mean ranged from 100.5 to
107.4 nA.

The reference and the calibration copy are now two parallel strings of four
units each. That is the column's W/L at four times its area. The same eight
draws give 101.1 to 102.5 nA, and 100.5 to 102.6 nA with the extracted sink
array.
