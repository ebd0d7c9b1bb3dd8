buslinesink start-up from a supply ramp, no initial conditions
.include $ROOT/spice/bls_sinkarray.spice
.include $ROOT/spice/buslinesink.spice

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vdd vddi 1
iref vddi iref dc 100n pwl(0 0 10u 100n)

* reset state: every gate on VB, no slot, no pad
xdut iref pad bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7
+ 0 0 0 0 0 0 0 0 0 byp byp byp byp byp byp byp byp byp
+ 0 0 0 0 0 0 0 0 0 0 0 vddi 0 buslinesink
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

* the zero-current state of the VB-VCAS loop, offered to the operating point
.nodeset v(xdut.vcas)=0 v(xdut.vb)=0.9

.control
op
print v(xdut.vb) v(xdut.vcas)
set op_vcas = $&v(xdut.vcas)
tran 20n 150u
meas tran vb_final find v(xdut.vb) at=150u
meas tran vcas_final find v(xdut.vcas) at=150u
let vb_err = abs(v(xdut.vb) - vb_final) / vb_final
let vcas_err = abs(v(xdut.vcas) - vcas_final) / vcas_final
meas tran t_vb when vb_err=0.01 cross=last
meas tran t_vcas when vcas_err=0.01 cross=last
let time_us = 1e6 * max(t_vb, t_vcas)
let op_error_pct = 100 * abs($op_vcas - vcas_final) / vcas_final
print time_us op_error_pct
.endc
.end
