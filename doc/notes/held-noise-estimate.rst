Held noise above the plan's estimate
====================================

The noise bench puts column 0 in its calibration slot and integrates the noise
of G against VB from 1 kHz to 1 GHz, since the charge on Cc is what the column
keeps. On the schematic it gives 92.9 uV at typical, 85.7 uV at slow and
103.4 uV at fast. That is 4.6, 4.3 and 5.0 kT/C on 2.2 pF, against about
2.8 kT/C in the Budgets section of the buslinesink architecture. The sink's
gm/ID at 100 nA is 10.4, 10.9 and 9.5 /V at the three corners, so the held
current error is 0.097, 0.094 and 0.098% rms per refresh. The budget's 0.2%
assumed the weak-inversion value of about 30 /V, and the lower gm/ID more than
makes up for the extra noise voltage.

At typical the PMOS mirror of the calibration copy (xmp1 and xmp2) gives 75 uV
of the 92.9 uV, the sink 43 uV, the NMOS copy 32 uV, and no other device more
than 10 uV. The mirror devices run at a gm/ID of about 14.8 /V, above the
sink's, so each of them adds more current noise than the sink. A mirror in
stronger inversion is the lever if the figure has to fall. The kit's PSP model
reports part of the channel noise under the name igig. It stays flat at low
frequency, and on a lone PMOS diode at 100 nA the two parts add up to the shot
noise within 3%, so they are counted together here.

Integrated from 1 Hz, the typical figure is 100 uV, 8% higher. The part below
1 kHz is flicker noise, which changes little over a 90 us round, and the
sink's own is auto-zeroed.

With KLU, ngspice 45 stops every noise analysis with "Noise simulation is not
(yet) supported with 'option KLU'". Runs with the sign-off options already
report Sparse 1.3. The deck still sets the sparse option, which also wins over
a klu option in the header. A noise input source without an AC value makes the
analysis abort with "ac input not found".

The kit's devices do make noise in .noise. On 2.2 pF a kit NMOS switch gives
1.014 to 1.017 times the kT/C of an ideal resistor, and an rppd resistor gives
1.000. The deck prints an error line, which voids the run, if either moves by
more than 10%.

The figures above come from signoff sim runs of the schematic column, before
the array was drawn and the reference rebuilt on unit devices. The signoff run
in CI of commit 9398a54, with the extracted array, gives 0.083 to 0.090% rms
per refresh over the three corners, with gm/ID between 7.1 and 10.5 /V.
