Spare arrival on its bus
========================

With the regulated cascode, the LINE preset and PRE in the sequencer, the array
bench at typical (no mismatch, schematic array with a stand-in bias, run
outside sign-off) gave a worst column error of 0.072% and a served-column
excursion of 0.29% over the whole slot. The excursion appears on one bus only,
bus k, 260 ns into slot k, in every slot from 0 to 7. No other bus and no other
part of a slot moved by more than 0.08%, so the returning column at cycle 9 and
the held columns in cycles 8 and 9 are inside the row.

In cycle 0 of slot k the spare leaves PARK, which sits at the gate level near
0.35 V, for BUS_k near 0.69 V. The spare's OUT net (its drain, the wire past
every bus and nine transmission gates) brings about 5 fC, and the bus dips by
5.2 mV at typical and 9.6 mV at fast (the handover_step_mv figure). The pixel
follower restores the bus with a time constant near 0.33 us, and while it does
the bus-side capacitance of the IP (about 50 fF) draws C dV/dt through the bus
ammeter, 0.3% of the reference at 260 ns. At slow the step is 0.9 mV and the
excursion 0.05%.

The fix would park the spare near the level of the bus it goes to, which the
plan does not give, because the spare has to reach LINE at the gate level in
slot 8. The row stays pending with this figure. Bench figures at every corner
come from the CI run named in the datasheet.
