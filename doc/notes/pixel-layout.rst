Drawing the pixel
=================

bls_pixel is drawn by layout/bls_pixel.py (KLayout Python on the kit's
SG13_dev PCells), written to build/layout/bls_pixel.gds by
``make build/layout/bls_pixel.gds``, and judged by
``signoff run signoff/bls_pixel.toml``.

Floorplan
---------

The cell is 2.4 by 4.47 um. From the bottom up it holds the VSS rail on
Metal1 over a ptap1 substrate tie, the SEL contact, one NMOS active with the
follower and the select device, the PD contact, the reset PMOS in its n-well,
and the VDD rail on Metal1 over a 1 um ntap1. The follower and the select
device are the two fingers of one nmos PCell and share their middle
diffusion, sfs, so the stack reads VDD, PD, sfs, SEL and BUS from left to
right. SEL and RSTN leave on Metal2 stubs to the right edge, BUS runs up the
right side on Metal3 as a column line would, and the n-well is tied to VDD.

PD is the high-impedance node, so it is kept short and in the middle of the
cell. The follower's gate contact sits straight above its finger, and the
reset PMOS is placed so that its drain lies directly over that contact, which
leaves PD as one 0.8 um Metal1 strip between VDD on either side. The reset
gate leaves on poly to the right, under the PMOS's VDD strap, to a contact
beyond the PMOS, and the SEL contact sits below the stack, so neither control
line runs beside PD. The vertical pitch is set by the n-well's 0.31 um
spacing to the NMOS active and by the 0.18 um poly spacing between the reset
gate's end and the PD contact.

Extracted figures
-----------------

These come from the sign-off run of this layout (Magic, capacitance only).
The area is 10.73 um2 against the goal of 25 um2, and the wiring adds
2.12 fF in all. The couplings on the two nodes that matter are below, in fF.

.. list-table::
   :header-rows: 1

   * - net
     - total
     - VDD
     - VSS
     - sfs
     - SEL
     - RSTN
     - BUS or PD
   * - PD
     - 0.41
     - 0.24
     - 0.11
     - 0.035
     - 0.012
     - 0.004
     - 0.004
   * - BUS
     - 0.60
     - 0.054
     - 0.38
     - 0.033
     - 0.084
     - 0.050
     - 0.004

The follower bench drives PD from a bench source with select on, reset off
and 100 nA on a 1 pF bus, and takes the slope of the bus over PD from
VDD - 0.3 V to VDD. On the extracted layout it gives the figures below. The
sweep is DC, so the wiring capacitance does not enter it, and the schematic
gives the same figures.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - limit
   * - follower gain
     - 0.739
     - 0.758
     - 0.728
     - at least 0.64
   * - bus at PD = VDD, V
     - 0.692
     - 0.505
     - 0.890
     -

At the slow corner the bus reaches the 0.3 V floor of the bus range after
about 0.27 V of photodiode swing. At the fast corner the reset level lies
90 mV above the 0.8 V top of that range.

DRC and LVS failures met while drawing
--------------------------------------

Each has a note of its own. "Finger width of the pixel's NMOS stack" covers
an LVS size mismatch and the DRC errors that came with it, "Metal1 area at
the pixel's follower source" covers M1.d, and "LVS of the pixel before its
LEF exists" covers an lvs error from a missing LEF. After these changes the
kit's deck reports no violation and LVS matches 3 devices and 6 ports.
