Start-up of the regulated reference
===================================

bls_ref has a start-up aid that lifts VB towards its final level during the
supply ramp and then turns itself off. Node kd sits on a 180 fF capacitor to
VDD, so it follows the ramp. Its level is clamped by a diode (mkc, the size of
the kick device) over a replica of twelve unit sinks in series, which is the
reference's W/L at one sixth. The clamp current is the capacitor's share of the
ramp, about 20 nA, so the follower mks (gate kd, source VB) can lift VB only to
about the level at which the reference carries its current. A second follower,
mkg, lifts the reference cascode gate cgr, so the reference conducts before its
booster runs. The detector mkn, two column tails wide with its gate on VBB,
discharges kd once VBB is up, and both followers are then held off with a
negative gate-source voltage.

The first cut of this reference, with no aid, took 56.5 us at typical. VB alone needed about
28 us, since the ramped reference current is the only charge for the 6 pF, and
VBB settled last. The first aid, a follower from kd with no clamp, lifted VB to
0.83 V at typical before VBB was up to end it, and VDSR followed to 0.57 V.
Both runs were the startup deck in plain ngspice on the schematic.

Figures from `signoff sim signoff/buslinesink.toml startup` with the corner
named, bls_ref from its schematic and the sink array from its extracted layout.
The crossing at fast process, 1.08 V and 70 C is the same deck in plain ngspice
with every block from its schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - time_us
     - op_error_pct
   * - typical
     - 21.4
     - 0.0003
   * - slow
     - 21.6
     - 0.0002
   * - fast
     - 22.5
     - 0.0001
   * - slow process, 1.08 V, 70 C
     - 25.2
     - 0.0002
   * - fast process, 1.08 V, 70 C
     - 25.6
     - 0.0002

time_us is the last time that VB, VDSR or VBB is more than 1% from its value
at 150 us. VDSR is the last to settle at typical and slow, VBB at fast and at
both hot crossings. Supply and reference ramps of 2, 50 and 100 us, run
with the same deck in plain ngspice on the schematic at typical and at the
fast 1.08 V crossing, settle within 25 us of the start of a 2 us ramp and
within 15 us of the end of the longer ones.
