Start-up aid leaking into the bias
==================================

The start-up aid of bls_ref touches the bias through three devices. The
followers mks and mkg have their sources on VB and on the reference cascode
gate cgr, and once kd is at VSS each is held off with a negative gate-source
voltage. The detector mkn stays on with its gate on VBB, so its gate current is
a standing load on VBB. The startup_aid bench adds all three.

.. list-table::
   :header-rows: 1

   * - corner
     - into VB (pA)
     - into cgr (pA)
     - detector gate on VBB (pA)
     - leak_pa
   * - typical
     - 0.01
     - 0.01
     - 0.12
     - 0.14
   * - fast
     - 0.77
     - 0.03
     - 0.30
     - 1.10
   * - fast process, 1.08 V, 70 C
     - 0.68
     - 0.02
     - 0.30
     - 1.00

The fast row is from `signoff sim signoff/buslinesink.toml startup_aid --corner
fast`, the others from the same deck in plain ngspice, all on the schematic.

Earlier aids leaked more. A PMOS kick from VDD into VB, off with its gate at
VDD, leaked 15 pA at 0.15/2 um and 7.5 pA at 0.15/4 um at the fast corner
(ff, 70 C), against a limit of 10 pA (0.01% of the reference). An NMOS
pull-down on a PMOS bias node, off with its gate at VSS, leaked several
nanoamperes. Every kick device is therefore an NMOS follower whose source
sits on the node it lifts.

The detector that ends the kick cannot take its gate from VB. Gate tunnelling
in the kit's model costs about 8 pA for each 0.2/4 um unit on VB at the fast
corner, and a detector small enough to leak less is too strong. A 0.15/6 um
device, the reference's W/L, reaches 20 nA at 222 mV at typical and 117 mV at
fast, while VB settles at 352 and 268 mV, so it ended the kick far too early
(DC sweeps in plain ngspice). VBB sits at 0.08 to 0.24 V and rises only once
the copy of VB that feeds it conducts, so a detector there leaks 0.3 pA and
fires when VB is near its level.
