* one column with the reference and the mux, refreshed at 10 us and 90 us
* (its slot ends at 99 us); bus0 is left to the bench
.include ../spice/bls_sinkarray.spice

vdd vdd 0 {vdd}
rsup vdd vddi 1
iref vddi iref 100n

* column 0 of the array; the other columns and the spare stay in bypass
xref iref vb vdsr vbb ical calen vddi 0 bls_ref
xarray out0 outx1 outx2 outx3 outx4 outx5 outx6 outx7 outs vb vdsr vbb
+ smp0 0 0 0 0 0 0 0 0 byp0 vddi vddi vddi vddi vddi vddi vddi vddi vddi 0 bls_sinkarray
xmux out0 outx1 outx2 outx3 outx4 outx5 outx6 outx7 outs bus0 busx busx busx busx busx busx busx
+ vb vdsr vbb ical pad lsel0 0 0 0 0 0 0 0 0 calen 0 pre vddi 0 bls_tmux

* idle mux inputs on a bench bus
vother othersrc 0 {vother}
rother othersrc busx 1k
rpad pad 0 1meg

* controls through 1 kOhm, 2 ns edges
vbyp bypsrc 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rbyp bypsrc byp0 1k
vlsel lselsrc 0 pwl(0 0 10u 0 10.002u {vdd} 19u {vdd} 19.002u 0 90u 0 90.002u {vdd} 99u {vdd} 99.002u 0)
rlsel lselsrc lsel0 1k
rcal vddi calen 1k
vpre presrc 0 pwl(0 {vdd} 11u {vdd} 11.002u 0 19u 0 19.002u {vdd} 91u {vdd} 91.002u 0 99u 0 99.002u {vdd})
rpre presrc pre 1k
vsmp smpsrc 0 pwl(0 0 11u 0 11.002u {vdd} 18u {vdd} 18.002u 0 91u 0 91.002u {vdd} 98u {vdd} 98.002u 0)
rsmp smpsrc smp0 1k

