buslinesink start-up from a supply ramp, no initial conditions
.include $ROOT/spice/bls_sinkarray.spice
.include $ROOT/spice/buslinesink.spice

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vdd vddi 1
iref vddi iref dc 100n pwl(0 0 10u 100n)

* reset state: every gate on VB, no slot, no pad, ICAL on the line with the preset on
xdut iref pad bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7
+ 0 0 0 0 0 0 0 0 0 byp byp byp byp byp byp byp byp byp
+ 0 0 0 0 0 0 0 0 0 byp 0 byp vddi 0 buslinesink
rbyp vddi byp 1k
rpad pad 0 1meg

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

* the zero-current state of the reference, offered to the operating point
.nodeset v(xdut.vb)=0 v(xdut.vdsr)=0 v(xdut.vbb)=0 v(xdut.xref.cgr)=0 v(xdut.xref.cgc)=0 v(xdut.xref.pv)={vdd}

.control
save v(xdut.vb) v(xdut.vdsr) v(xdut.vbb)
op
print v(xdut.vb) v(xdut.vdsr) v(xdut.vbb)
set op_vb = $&v(xdut.vb)
set op_vdsr = $&v(xdut.vdsr)
set op_vbb = $&v(xdut.vbb)

tran 20n 150u
meas tran vb_final find v(xdut.vb) at=150u
meas tran vdsr_final find v(xdut.vdsr) at=150u
meas tran vbb_final find v(xdut.vbb) at=150u
let vb_err = abs(v(xdut.vb) - vb_final) / vb_final
let vdsr_err = abs(v(xdut.vdsr) - vdsr_final) / vdsr_final
let vbb_err = abs(v(xdut.vbb) - vbb_final) / vbb_final
meas tran t_vb when vb_err=0.01 cross=last
meas tran t_vdsr when vdsr_err=0.01 cross=last
meas tran t_vbb when vbb_err=0.01 cross=last
let time_us = 1e6 * max(max(t_vb, t_vdsr), t_vbb)

let op_vb_pct = 100 * abs($op_vb - vb_final) / vb_final
let op_vdsr_pct = 100 * abs($op_vdsr - vdsr_final) / vdsr_final
let op_vbb_pct = 100 * abs($op_vbb - vbb_final) / vbb_final
let op_error_pct = max(max(op_vb_pct, op_vdsr_pct), op_vbb_pct)
print time_us op_error_pct
.endc
.end
