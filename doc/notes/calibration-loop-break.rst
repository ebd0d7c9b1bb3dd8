Breaking the calibration loop
=============================

The calibration loop closes inside bls_column. The cascode drain and the
sampling switch meet at OUT, and the switch returns to G, so no cell port lies
in the loop and the loop bench cannot cut it between cells. The bench holds
SMP0 low and closes the loop outside the column, from OUT0 through 20 kOhm to
G. Both nodes are reached by their hierarchical names (xdut.out0 and
xdut.xarray.xcol0.g), which ngspice accepts as nodes of a top-level element.

A large inductor and capacitor at this point leave out the loading. OUT is a
high-impedance node and G carries Cc, so such a break at typical follows the
capacitance of LINE alone and puts the unity gain at 3.4 MHz with 70 degrees
of margin. The bench uses double injection instead, a series voltage and a
shunt current at G combined as (Tv Ti - 1) / (Tv + Ti + 2). On an RC loop with
a known return ratio the combination agrees to 1e-12. Between 1 Ohm and
100 kOhm in place of the switch the margin moves by 0.14 degree.

On the schematic the phase margin is 98.5 degrees at typical, 97.5 at slow and
99.8 at fast, with the unity gain at 66.5, 62.8 and 66.7 kHz. The DC loop gain
is 52.4, 52.5 and 39.3 dB, and the gain margin 43.6, 48.4 and 43.0 dB. The
loop is close to an integrator on the gate capacitance. LINE's pole lies near
170 Hz at typical and slow and near 800 Hz at fast, where leakage lowers the
DC gain. VB adds a doublet between 100 and 300 kHz, whose lead keeps the
margin above 90 degrees.

The unity gain near 65 kHz means a time constant near 2.4 us, so to first
order the 7 us sampling window leaves about 5% of the error that a column
brings into its slot. The settling budget of 0.05% then holds only while each
column enters its slot within about 1% of its held value.

These figures come from signoff sim runs of the schematic column, before the
array was drawn and the reference rebuilt on unit devices. The signoff run in
CI of commit 9398a54, with the extracted array, gives a phase margin of 97.8
to 98.3 degrees over the three corners.
