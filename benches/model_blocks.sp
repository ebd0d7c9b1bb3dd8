buslinesink model parameters: bypass, one refresh round, hold and a new reference
* the blocks at top level, each column's drain through an ammeter into the mux
.include ../spice/bls_sinkarray.spice

vdd vdd 0 {vdd}
rsup vdd vddi 1

* reference: 100 nA, 105 nA from 12 to 18 us, 300 nA from 252 us
vrefm vddi irefm 0
iref irefm iref pwl(0 100n 12u 100n 12.1u 105n 18u 105n 18.1u 100n 252u 100n 253u 300n)
xref iref vb vdsr vbb icalr calen vddi 0 bls_ref
vical icalr ical 0

xarray outa0 outa1 outa2 outa3 outa4 outa5 outa6 outa7 outas vb vdsr vbb
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8
+ byp0 byp1 byp2 byp3 byp4 byp5 byp6 byp7 byp8 vddi 0 bls_sinkarray
vo0 out0 outa0 0
vo1 out1 outa1 0
vo2 out2 outa2 0
vo3 out3 outa3 0
vo4 out4 outa4 0
vo5 out5 outa5 0
vo6 out6 outa6 0
vo7 out7 outa7 0
vos outs outas 0
xmux out0 out1 out2 out3 out4 out5 out6 out7 outs bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7
+ vb vdsr vbb ical pad lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 calen 0 pre
+ vddi 0 bls_tmux

* routes from bls_ref to the array, as in buslinesink
cvbw vb 0 20f
cvdw vdsr 0 20f
cvbbw vbb 0 20f

vpadsrc padsrc 0 0.6
rpad padsrc pad 1k

* buses at 0.6 V, at 0.45 V from 6 to 11 us and from 241 to 249 us
vlevel level 0 pwl(0 0.6 6u 0.6 6.1u 0.45 11u 0.45 11.1u 0.6 241u 0.6 241.1u 0.45 249u 0.45
+ 249.1u 0.6)
.subckt bench_bus bus level
rbus level bus 1k
cbus bus 0 1p
.ends
xb0 bus0 level bench_bus
xb1 bus1 level bench_bus
xb2 bus2 level bench_bus
xb3 bus3 level bench_bus
xb4 bus4 level bench_bus
xb5 bus5 level bench_bus
xb6 bus6 level bench_bus
xb7 bus7 level bench_bus

* two refresh rounds from 22 us in the sequencer's order, slots of 10 us: lsel for
* cycles 0 to 8, smp for 1 to 7, bypass cleared as the first slot opens; the
* parameters come from the second round, as the array bench judges it
.subckt slot_control smp byp lsel params: start=0 again=0
vlsel lselsrc 0 pwl(0 0 {start} 0 {start+2e-9} {vdd} {start+9e-6} {vdd} {start+9.002e-6} 0
+ {again} 0 {again+2e-9} {vdd} {again+9e-6} {vdd} {again+9.002e-6} 0)
rlsel lselsrc lsel 1k
vsmp smpsrc 0 pwl(0 0 {start+1e-6} 0 {start+1.002e-6} {vdd} {start+8e-6} {vdd} {start+8.002e-6} 0
+ {again+1e-6} 0 {again+1.002e-6} {vdd} {again+8e-6} {vdd} {again+8.002e-6} 0)
rsmp smpsrc smp 1k
vbyp bypsrc 0 pwl(0 {vdd} {start} {vdd} {start+2e-9} 0)
rbyp bypsrc byp 1k
.ends

* after the second round column 0 takes the line again without a sample, so that
* the spare holds on bus 0 through the hold and the new reference
vlsel0 lsel0src 0 pwl(0 0 22u 0 22.002u {vdd} 31u {vdd} 31.002u 0 112u 0 112.002u {vdd} 121u {vdd}
+ 121.002u 0 202u 0 202.002u {vdd})
rlsel0 lsel0src lsel0 1k
vsmp0 smp0src 0 pwl(0 0 23u 0 23.002u {vdd} 30u {vdd} 30.002u 0 113u 0 113.002u {vdd} 120u {vdd}
+ 120.002u 0)
rsmp0 smp0src smp0 1k
vbyp0 byp0src 0 pwl(0 {vdd} 22u {vdd} 22.002u 0)
rbyp0 byp0src byp0 1k
xs1 smp1 byp1 lsel1 slot_control start=32e-6 again=122e-6
xs2 smp2 byp2 lsel2 slot_control start=42e-6 again=132e-6
xs3 smp3 byp3 lsel3 slot_control start=52e-6 again=142e-6
xs4 smp4 byp4 lsel4 slot_control start=62e-6 again=152e-6
xs5 smp5 byp5 lsel5 slot_control start=72e-6 again=162e-6
xs6 smp6 byp6 lsel6 slot_control start=82e-6 again=172e-6
xs7 smp7 byp7 lsel7 slot_control start=92e-6 again=182e-6
xs8 smp8 byp8 lsel8 slot_control start=102e-6 again=192e-6
* calen stays high; pre is low in cycles 1 to 8 of each slot
vpre presrc 0 pwl(0 {vdd} 23u {vdd} 23.002u 0 31u 0 31.002u {vdd}
+ 33u {vdd} 33.002u 0 41u 0 41.002u {vdd} 43u {vdd} 43.002u 0 51u 0 51.002u {vdd}
+ 53u {vdd} 53.002u 0 61u 0 61.002u {vdd} 63u {vdd} 63.002u 0 71u 0 71.002u {vdd}
+ 73u {vdd} 73.002u 0 81u 0 81.002u {vdd} 83u {vdd} 83.002u 0 91u 0 91.002u {vdd}
+ 93u {vdd} 93.002u 0 101u 0 101.002u {vdd} 103u {vdd} 103.002u 0 111u 0 111.002u {vdd}
+ 113u {vdd} 113.002u 0 121u 0 121.002u {vdd} 123u {vdd} 123.002u 0 131u 0 131.002u {vdd}
+ 133u {vdd} 133.002u 0 141u 0 141.002u {vdd} 143u {vdd} 143.002u 0 151u 0 151.002u {vdd}
+ 153u {vdd} 153.002u 0 161u 0 161.002u {vdd} 163u {vdd} 163.002u 0 171u 0 171.002u {vdd}
+ 173u {vdd} 173.002u 0 181u 0 181.002u {vdd} 183u {vdd} 183.002u 0 191u 0 191.002u {vdd}
+ 193u {vdd} 193.002u 0 201u 0 201.002u {vdd})
rpre presrc pre 1k
rcal vddi calen 1k

.control
save i(vrefm) i(vical) v(vb) i(vo0) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vo7) i(vos)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(outs)
tran 20n 260u
write model_blocks.raw i(vrefm) i(vical) v(vb) i(vo0) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5)
+ i(vo6) i(vo7) i(vos) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(outs)
.endc
.end
