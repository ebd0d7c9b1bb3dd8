VDSR too high at fast and too low at slow
=========================================

VDSR is VB less the gate-source voltage of a 2/20 um NMOS follower on 10 nA.
The long follower gives a VDSR that falls from slow to fast, which keeps the
cascode's headroom at fast and lifts the booster tail's drain at slow.

A 1/3 um follower gave VDSR of 192 to 197 mV at the three corners, with VB at
267 mV at fast. That left 69 mV between VB and VDSR at fast, and with the
booster's offset only 52 mV between VB and the reference sink drain, at the
edge of the 50 mV that the cascode needs in calibration. At slow, 0 C, VDSR
stayed at 195 mV, where the column's booster tail has about 45 mV. Operating
points of bls_ref with one column in use and one in calibration were run in
plain ngspice on the schematic.

In a sweep of follower sizes, a longer follower lifts VDSR at slow against
fast (from minus 2 mV at 1/3 um to plus 32 mV at 2/20 um), while VDSR rises by
20 to 37 mV from 0 to 70 C at slow whatever the size. The hot slow crossing
therefore bounds how far the cold slow corner can rise. The 2/20 um follower
gives these levels (bypass_level deck, typical, slow and fast from
`signoff sim signoff/buslinesink.toml bypass_level`, crossings in plain
ngspice, schematic bls_ref).

.. list-table::
   :header-rows: 1

   * - corner
     - VB (mV)
     - VDSR (mV)
     - VB minus VDSR (mV)
     - reference sink drain (mV)
   * - typical
     - 352
     - 192
     - 160
     - 202
   * - slow
     - 431
     - 216
     - 215
     - 219
   * - fast
     - 268
     - 175
     - 93
     - 194
   * - slow process, 1.08 V, 70 C
     - 404
     - 245
     - 160
     - 251
   * - fast process, 1.08 V, 70 C
     - 268
     - 173
     - 95
     - 188

At these drain voltages a column's sink, with its gate on VB, changes by 0.02
to 0.08% per mV of drain voltage, the most at the fast corners (operating
points in plain ngspice, schematic).
