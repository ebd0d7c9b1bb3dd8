Coupling between the columns' sink drains
=========================================

In the drawn sink array each column's sink drain nd leaves its upper sink half
in the centre row on Metal2, drops into the channel between the switch band and
the row, and runs along it to its booster. Each column's ns joins its two
halves on Metal2 above the row. Both run under the Metal3 VSS plane, which
keeps them away from the gates on Metal4. VDSR and VBB cross the whole array on
Metal3, just above the switches' control tracks.

Cause
-----

The first drawing laid the nd lines at a pitch of 0.5 um with nothing between
them, and the outer columns' lines ran side by side for up to 125 um. The ns
lines were nested in the same way above the row. Extraction of that drawing
put 19 fF between nd of columns 4 and 6 and 3.3 fF between their ns. The step
of a column's OUT at its handover moves its nd, and through these couplings it
moved the sink drains of the other columns. In the array bench of the whole
circuit, on the extracted array at typical, the served-column current
excursion rose to 3.5% of 100 nA.

VDSR ran 0.3 um from each column's smpd track and 0.3 um from VBB over the full
363 um. So every sampling edge reached VDSR through 0.69 fF from smpd and
0.39 fF from smpb in each column, and VDSR faced 53 fF of VBB.

Fix
---

The nd lines now sit on their own levels, 1.3 um apart, with a VSS line on
Metal2 midway between every two levels. Between the drain lines of
neighbouring halves, below the row, VSS lines run down to those levels. Each
of these lines is tied up to the plane. The line over the outermost level is
0.9 um above it rather than 0.65 um, because every shield adds load at the
sink drain, where the booster loop has its second pole. Without that line,
extraction put 1.5 fF between VB and nd of columns 6 and 7.

The ns lines moved to the levels of the G brackets, 1 um apart, and VSS lines
on Metal2 nest between them like the G shields on Metal4, with a cover over the
outermost.

VDSR and VBB moved up by 0.5 and 1.0 um, and two VSS lines on Metal3 now run
across the array, one between the control tracks and VDSR and one between VDSR
and VBB. Each is tied to the VSS patch on Metal4 in every slot. The plane now
starts 0.6 um higher and reaches 0.8 um further up in the channel. The cell
keeps its size of 363.0 by 42.18 um.

Results
-------

Couplings from the extracted array (Magic, capacitance only), before from the
sign-off run of bls_sinkarray on the first drawing and after from the sign-off
run on this one, in fF. "None" means that extraction found no coupling.

.. list-table::
   :header-rows: 1

   * - coupling
     - before
     - after
   * - largest between nets of two columns, G to G aside
     - 19.0 (nd 4 to nd 6)
     - 0.021 (ns)
   * - nd to another column's nd
     - 19.0
     - 0.011
   * - ns to another column's ns
     - 3.3
     - 0.021
   * - G to another column's G or any of its nets
     - 0.29
     - 0.29
   * - VDSR to smpd, each column
     - 0.69
     - 0.002
   * - VDSR to smpb, each column
     - 0.39
     - none
   * - VDSR to bypb, each column
     - 0.12
     - 0.001
   * - VDSR to SMP and BYP, each column
     - 0.002 and 0.009
     - none
   * - VDSR to VBB
     - 53.3
     - 0.45
   * - VDSR to VSS
     - 19.8
     - 118

The whole capacitance on nd, which loads the booster, did not grow. These are
from the same two runs, in fF, and the figure before counts the couplings to
other columns' nd.

.. list-table::
   :header-rows: 1

   * - column
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - spare
   * - before
     - 15.5
     - 11.2
     - 29.0
     - 23.9
     - 42.4
     - 37.4
     - 40.8
     - 37.0
     - 5.1
   * - after
     - 15.4
     - 11.8
     - 24.8
     - 21.2
     - 34.3
     - 30.7
     - 38.9
     - 35.7
     - 5.7

Both runs pass sign-off. The pedestal is 9.7, 14.7 and 12.3 uV at typical,
slow and fast, against 9.6, 14.7 and 18.2 uV before, and the crosstalk is
0.0071%, 0.0077% and 0.0063%, against 0.0073%, 0.0080% and 0.0065% before.

The array bench of the whole circuit, on the extracted array at typical, gives
the figures below. Its refresh_kick row stays above its limit of 0.1%. The
1.1% that is left matches the schematic's 1.16% in the open item "Served
columns kicked when SMP closes", so the array's wiring no longer adds to it.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - served-column current excursion (refresh_kick), %
     - 3.51
     - 1.11
   * - largest VDSR swing within a slot, uV
     - 469
     - 18.6
   * - worst column current error, %
     - 0.217
     - 0.218
