Start-up past 50 us
===================

With 4 pF on VB and 1 pF on VCAS the startup bench gave 57 us at the typical
corner, schematic. VCAS is charged by the 25 nA VCAS branch, and VB follows it
through the reference cascode.

VCAS decoupling was cut to 0.25 pF and VB decoupling to 3 pF. The startup
bench then gives 47.5 us at the slow corner, 41.7 us at typical and 37.1 us
at fast (schematic). The margin at the slow corner is small.
