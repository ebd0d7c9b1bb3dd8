Drawing the sink array
======================

bls_sinkarray is drawn by layout/bls_sinkarray.py (KLayout Python on the kit's
SG13_dev PCells), written to build/layout/bls_sinkarray.gds by
``make build/layout/bls_sinkarray.gds``, and judged by
``signoff run signoff/bls_sinkarray.toml``.

Floorplan
---------

Nine 38.6 um MIM capacitors sit in one row on a 40.4 um pitch and hold
columns 6 4 2 0 S 1 3 5 7 from left to right. Each capacitor's top plate
leaves through a TopMetal1 strip at its lower edge to a via island below the
plate, where G comes down to Metal4. Under each capacitor, along its lower
edge, lies the column's band of devices. The booster and its cascode MC sit
on the left, with the tail and the NMOS pair between the VSS and VDD rails and
the PMOS loads above VDD. The sampling, dummy and bypass pairs and the three
inverters follow to the right. OUT, SMP and BYP leave at the bottom edge on
Metal2, VSS and VDD run across the array on Metal1, and VDSR and VBB on
Metal3, each with a VSS line on Metal3 below it.

The 18 sink halves sit in one row at the array centre, under the spare's
capacitor, between a dummy unit at each end. The order is
6 4 2 0 S 1 3 5 7 | 7 5 3 1 S 0 2 4 6, so each column's two halves lie
symmetrically about the centre. Every column has its upper device (mna, on nd)
in the left half of the row and its lower device (mnb, on VSS) in the right
half. The cell is 363.0 by 42.2 um, and signoff reports 15,311 um2 against the
16,500 um2 budget.

Shielded gates
--------------

G runs on Metal4 only, from its island to its switches and on to its two sink
halves. Metal5 above it is the capacitors' bottom plate (VB), and a Metal3
plane on VSS lies under it wherever it leaves its own column's band. nd and
ns run on Metal2 under that plane, so no other column's drain faces a gate.
Between every two G lines on Metal4 runs a VSS line tied to the plane.

No G line crosses another. Above the row, each column's halves are joined by
a bracket, and the nine brackets nest with VSS brackets between them. Below
the row, each column's G leaves its left half, drops to its own level of a
shared channel and runs out to its capacitor. The farther a column's
capacitor is from the centre, the higher its level, so a column's G climbs
from its island to its level under the lines that pass on to farther
columns. Columns on the left and on the right share the four levels, and the
spare's G goes straight down from its half to its own island. nd follows the
same plan on Metal2, under the plane, on levels of its own.

Two more measures keep the gates apart. The kit's cmim covers its top plate
with TopMetal1 out to 0.4 um of the MIM edge, which left 2.6 um between the
top plates of neighbouring columns and put 2.4 fF of each neighbour's G on
every G. The script cuts that TopMetal1 and its Vmim cuts back 3 um from the
left and right edges of the MIM, which leaves 8.6 um. A VSS patch on Metal4
covers each column's OUT wiring and booster under the VB plate, which took
OUT's coupling onto VB from 0.14 fF to 0.02 fF.

The largest couplings onto each G in the extracted array are below, in fF,
from the sign-off run of this layout.

.. list-table::
   :header-rows: 1

   * - G of column
     - largest other net
     - other columns' G
     - own OUT
     - own nd
     - VSS
     - VB (wiring)
   * - 0
     - VDD 0.38
     - 0.29
     - 0.10
     - 0.02
     - 34.8
     - 5.8
   * - 1
     - VDD 0.38
     - 0.29
     - 0.10
     - 0.02
     - 31.8
     - 5.4
   * - 2
     - VDD 0.38
     - 0.29
     - 0.10
     - 0.02
     - 50.6
     - 7.3
   * - 3
     - VDD 0.38
     - 0.29
     - 0.10
     - 0.02
     - 44.7
     - 6.7
   * - 4
     - VDD 0.37
     - 0.29
     - 0.10
     - 0.02
     - 66.4
     - 8.8
   * - 5
     - VDD 0.37
     - 0.29
     - 0.10
     - 0.02
     - 57.5
     - 7.9
   * - 6
     - VDD 0.37
     - 0.29
     - 0.10
     - 0.02
     - 82.7
     - 10.3
   * - 7
     - VDD 0.37
     - 0.29
     - 0.10
     - 0.03
     - 69.5
     - 9.1
   * - spare
     - VDD 0.37
     - 0.29
     - 0.10
     - 0.02
     - 19.0
     - 4.2

The 0.29 fF comes from the neighbouring halves in the sink row, whose gates,
contacts and via stacks stand 1.2 um apart. It stays the same when the
capacitors are drawn farther apart. The shields add capacitance from G to VSS,
from 19 fF on the spare to 83 fF on column 6, so the share of a VB step that
reaches G differs by up to 3% between columns.

Shielded drains and VDSR
------------------------

nd and ns are shielded from the other columns' drains as G is from their
gates. In the channel the nd levels lie 1.3 um apart with a VSS line on Metal2
midway between every two, and VSS lines run down between the drain lines of
neighbouring halves below the row. The line over the outermost level keeps
0.9 um from it, since each shield adds load at the sink drain, where the
booster loop has its second pole. The ns lines lie on the levels of the G
brackets, with VSS lines on Metal2 nested between them. All of these are tied
up to the plane.

VDSR runs between two VSS lines on Metal3, one that separates it from the
control tracks of the switches and one that separates it from VBB. Both are
tied to the VSS patch on Metal4 in every slot.

The couplings below come from the sign-off run of this layout, on the
extracted array, in fF. The note "Coupling between the columns' sink drains"
gives the cause and the figures of the drawing before.

.. list-table::
   :header-rows: 1

   * - coupling
     - largest
   * - nd to another column's nd
     - 0.011
   * - ns to another column's ns
     - 0.021
   * - G to another column's G or any of its nets
     - 0.29
   * - VDSR to smpd, smpb, bypb, SMP or BYP of any column
     - 0.002
   * - VDSR to VBB
     - 0.45

Sign-off figures
----------------

These come from the same run, on the extracted array.

.. list-table::
   :header-rows: 1

   * - row
     - typical
     - slow
     - fast
     - limit
   * - pedestal, uV
     - 9.7
     - 14.7
     - 12.3
     - 90
   * - crosstalk, uV on G
     - 6.6
     - 6.6
     - 6.7
     -
   * - crosstalk, % of the current
     - 0.0071
     - 0.0077
     - 0.0063
     - 0.01
   * - gm/ID of column 0, /V
     - 10.7
     - 11.7
     - 9.4
     -

The crosstalk bench steps the output of the spare and then of column 6 by
0.4 V in 2 ns, with every gate held after its bypass switch opened. Every
other gate moves by nearly the same amount, within 0.2 uV, because the
stepped column's own OUT couples about 0.1 fF onto its G (mostly across its
sampling pair), and that charge reaches VB through Cc. The bench gives VB the
6 pF of decoupling that the architecture budgets. With the 3 pF of the
pedestal bench on VB instead, the same bench gives 0.011% at typical.

DRC and LVS failures met while drawing
--------------------------------------

Each one has a note of its own. "Metal2 area at the sink row's VSS stacks"
covers M2.d, "N-well tie too far from the sampling PMOS" covers LU.a,
"Shield vias off the 5 nm grid" covers the grid check, and "LVS after the
column gained its cg capacitor" covers a mismatch against a schematic that
changed while the array was drawn. After these changes the kit's decks
report no violation.

What LVS compares
-----------------

signoff's lvs item reports 200 devices and 32 ports matching, which is the
22 devices of each column and the two dummy sink units. The trimmed
capacitors are extracted as cap_cmim with w and l of 38.6 um, since the MIM
layer is the kit's.

Picture
-------

doc/bls_sinkarray_layout.png is drawn by layout/plot_layout.py
(``make doc/bls_sinkarray_layout.png``) from build/layout/bls_sinkarray.gds:
the whole array on top and the centre slot, with the sink row, at four times
the scale below. Capacitor plates and the Metal3 plane are drawn as
outlines.
