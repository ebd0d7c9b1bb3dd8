VBB settling behind VDSR
========================

VDSR comes from an NMOS follower on VB (2/20 um) with its drain on VDD and a
10 nA load that mirrors VBB. VBB is a column tail device on 10 nA from a PMOS
mirror of pv, and pv is a PMOS diode fed by a copy of VB (twenty unit sinks in
series). The three branches take about 30 nA.

The first cut had the follower's drain on pv and the copy of VB as its load,
which took 20 nA for both nodes. Its start-up took 56.5 us at typical, with VBB
the last node inside 1% (startup deck, plain ngspice, schematic). The follower
carries its load plus the current that charges VDSR, and with 2 pF on VDSR that
charge lasts several times its 6.7 us time constant. All of it passed through
pv, and in a run with an aid on VB, VBB overshot to 0.188 V and crept back to
0.165 V with VDSR.

The follower now has its own branch, so VBB and the PMOS cascode bias settle
with VB alone. The extra 10 nA leaves bls_ref at 338 to 344 nA against its
350 nA row, and it is 10 nA above the 20 nA that the supply budget gives VDSR
and VBB.
