Output resistance of the spare in the model's block run
=======================================================

The block run of the model bench reads each column's output resistance from
its bypass current at two bus levels. The spare is parked on its unit diode
between its slots and sees no bus, so its resistance had to come from
elsewhere. Three ways were tried, each in `signoff sim
signoff/buslinesink.toml model --corner typical` with the extracted array.

1. The spare in bypass on bus 0 during slot 0 of the first round, against its
   park level, with VB corrected through the column's slope. This gave 118
   MOhm against 166 MOhm for the columns, and the model put the spare 0.8 pp
   above the transistors on every bus it served. The calibration of column 0
   moves VB and VCAS by about 3 mV during that slot, and the VB correction
   does not cover VCAS.
2. The same slot with the bus stepped from 0.6 to 0.45 V. The drift of VB and
   VCAS left 92 MOhm.
3. Column 0 put on a floating LINE in the bypass phase, so that the spare
   took bus 0 at both levels. Column 0's drain fell to 0 V and back, which
   moved VCAS and VB for tens of microseconds, and the 5% reference step that
   follows it gave a slope factor of 3.54 instead of 4.03.

The spare now serves bus 0 through the hold that closes the block run, with
column 0 on LINE and CALEN high and no sample, so nothing switches. Its droop
comes from two readings at 0.6 V, and its resistance from a third at 0.45 V
with the droop taken out. It reads 197 MOhm at typical, and the spare's
readings agree with the transistors as the columns' do (agree_pp 0.095 pp
without mismatch).

This note concerns the plain cascode on the shared VCAS, which the regulated
cascode of every column (design review, R24 and R25) has replaced.

Drift across the bus step
-------------------------

With the regulated cascode the spare's current moves by only about 0.03% for
the 0.15 V bus step, 31 pA at typical. Once the mux was simulated from its
extracted layout, the fit stopped with "the spare gives no positive output
conductance on bus 0 (ratio 1.00001 for 0.1484 V)". The held current relaxes
faster early in the hold (0.0059 nA/us from 204 to 220 us, 0.0018 nA/us from
220 to 240 us, model bench at typical), and the drift taken over the whole
hold and carried 8.9 us past its end took out 32 pA, as much as the step gave.

The drift across the step now comes from the last 20 us of the hold. The
spare then reads 9.47 GOhm against 9.15 GOhm for the columns, and the same
fit of the block run before the mux was drawn gives 8.80 GOhm, where the drift
over the whole hold had given 20.3 GOhm.
