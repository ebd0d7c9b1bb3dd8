Start-up past 50 us
===================

With 4 pF on VB and 1 pF on VCAS the startup bench gave 57 us at the typical
corner, schematic. VCAS is charged by the 25 nA VCAS branch, and VB follows it
through the reference cascode.

VCAS decoupling was cut to 0.25 pF and VB decoupling to 3 pF. The startup
bench then gives 47.5 us at the slow corner, 41.7 us at typical and 37.1 us
at fast (schematic). The margin at the slow corner is small.

Start-up past 40 us
-------------------

The same circuit later gave 50.95 us at slow process, 1.08 V and 70 C, and
40.7 us at typical. The unit-device reference without any aid gave 36.3 us at
typical and 42.3 us at slow, from the startup deck run in plain ngspice on the
schematic.

Three delays add up. The ramped reference current is the only charge for the
3 pF on VB, so VB needs about 15 us to reach its level. The VCAS branch copy
carries about 25 nA only once VB is there, and it must pull pv down by a whole
PMOS gate voltage against the 0.5 pF of cpv, which takes about 10 us more.
Until VCAS rises, the reference cascode is off, so VB overshoots to 0.45 V at
typical and 0.56 V at slow and then settles back.

bls_ref now has a start-up aid. Node kd sits on a 180 fF capacitor to VDD, so
it follows the supply ramp. While kd is high, three NMOS followers with their
gates on kd lift VB from VDD (mks), lift VCAS from VDD (mkw), and pull pv down
into VB (mkv). A detector of eight unit devices in series, with its gate on
VCAS, discharges kd once VCAS nears its level. During the ramp the aid
therefore holds the bias close to its final value, and kd falls to VSS within
about 4 us of the end of the ramp. Once it is there, each follower has its gate
at 0 V and its source on VB or VCAS, so it is held off with a negative
gate-source voltage. The aid draws no current once the supply is steady.

Figures from `signoff sim signoff/buslinesink.toml startup`, with bls_ref from
its schematic and the sink array from its extracted layout:

.. list-table::
   :header-rows: 1

   * - corner
     - time_us
     - op_error_pct
   * - typical
     - 15.3
     - 0.0001
   * - slow
     - 16.4
     - below 0.0001
   * - fast
     - 24.3
     - below 0.0001
   * - slow process, 1.08 V, 70 C
     - 20.5
     - 0.0001

The start-up aid bench (startup_aid, plain ngspice, schematic) gives 1.85 pA of
off-state current from the three followers at the fast corner, of which
0.55 pA reaches VB. The detector's gate current, 54 pA at the fast corner,
loads VCAS and not VB. Supply ramps of 2 us and of 50 to 100 us, run outside
sign-off with the same deck, settle within 28 us of the start and within 6 us
of the end of the ramp.
