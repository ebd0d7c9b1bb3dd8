Booster too slow for the handover
=================================

The first booster ran its pair (8 by 2 um) on a 5 nA tail, with a 1 by 1 um
cascode, as the budget of the plan suggested. A column held on its gate and
returned from the line (at VG) to its bus (at 0.69 V at typical, 0.89 V at fast)
through the kit's transmission gates was 1.2% below its settled current 200 ns
after the handover at typical and 2.4% at fast. The figures come from a
scratch deck with the prototype column and a stand-in bias, on the schematic.

The step on OUT reaches the sink drain through the cascode's drain capacitance
(about 0.2 fC), and that charge has to leave ND through the cascode before the
readout. A capacitor on CG only slows that, and a large pair on ND both adds to
the node and slows the loop.

The cascode is now 0.3 by 0.5 um, the pair 2 by 2 um and the tail 10 nA. The same
deck then gave 0.014% at typical, 0.002% at slow and 0.046% at fast 200 ns after
the handover. The booster costs 90 nA over the nine columns, against the 45 nA
of the plan's budget.
