PMOS bias held at the supply during start-up
============================================

pv, the gate of the PMOS diode that biases the calibration mirror's cascodes
and feeds VBB, has no decoupling capacitor. The cascode gate kick mkg of the
start-up aid opens the reference cascode before its booster runs.

With 0.5 pF from pv to VDD, pv followed the ramp to the supply and only the
10 nA copy of VB pulled it down. VBB stayed below 50 mV until 14 us at typical,
so the boosters had no tail current and the reference cascode stayed shut. The
reference current then had no path but the VB capacitor, and VB rose to 0.41 V
at typical and 0.51 V at slow against final levels of 0.35 and 0.43 V. Start-up
took 39 us at typical and 44 us at slow (startup deck, plain ngspice,
schematic).

Without the capacitor pv carries only gate capacitance, about 0.2 pF, and
reaches its level a few microseconds after VB. The kick on cgr keeps the
reference a plain diode until then. Start-up now takes 21 to 26 us at every
corner and crossing (see the note on start-up of the regulated reference).
