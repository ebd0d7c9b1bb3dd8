* the blocks of buslinesink at top level in slot 0: column 0 on the line and ICAL,
* the spare on bus 0, the other columns in bypass on their buses. The array is not
* nested, so its inner nodes keep the names of its schematic after extraction.
* smp0 is left to the bench
.include ../spice/bls_sinkarray.spice

vdd vdd 0 {vdd}
rsup vdd vddi 1

xref iref vb vdsr vbb ical vddi vddi 0 bls_ref
xarray out0 out1 out2 out3 out4 out5 out6 out7 outs vb vdsr vbb
+ smp0 0 0 0 0 0 0 0 0 0 vddi vddi vddi vddi vddi vddi vddi vddi vddi 0 bls_sinkarray
xmux out0 out1 out2 out3 out4 out5 out6 out7 outs bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7
+ vb vdsr vbb ical pad vddi 0 0 0 0 0 0 0 0 vddi 0 0 vddi 0 bls_tmux

* routes from bls_ref to the array, as in buslinesink
cvbw vb 0 20f
cvdw vdsr 0 20f
cvbbw vbb 0 20f

vpadsrc padsrc 0 0.6
rpad padsrc pad 1k

* each bus loaded by a pixel in reset and 1 pF
.subckt busload bus vdd
xpix vdd 0 vdd bus vdd 0 bls_pixel
cbus bus 0 1p
.ends
xl0 bus0 vddi busload
xl1 bus1 vddi busload
xl2 bus2 vddi busload
xl3 bus3 vddi busload
xl4 bus4 vddi busload
xl5 bus5 vddi busload
xl6 bus6 vddi busload
xl7 bus7 vddi busload
