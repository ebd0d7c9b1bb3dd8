* whole circuit, eight pixels, sequencer through d_cosim
.include ../spice/bls_sinkarray.spice
.include ../spice/buslinesink.spice
.include seq_cosim.inc

vdd vdd 0 {vdd}
rsup vdd vddi 1
iref vddi iref 100n

xdut iref pad dut0 dut1 dut2 dut3 dut4 dut5 dut6 dut7
+ smp0 smp1 smp2 smp3 smp4 smp5 smp6 smp7 smp8
+ bypc0 bypc1 bypc2 bypc3 bypc4 bypc5 bypc6 bypc7 bypc8
+ lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 calen paden pre vddi 0 buslinesink

* pad idle, tied to the tester at 0.6 V through 1 kOhm
vpadsrc padsrc 0 0.6
rpad padsrc pad 1k

* each bus: one pixel held in reset, 1 pF, an ammeter into the pin
.subckt column_bus bus vdd
xpix pd 0 vdd bus vdd 0 bls_pixel
cpd pd 0 10f
cbus bus 0 1p
.ends
xbus0 bus0 vddi column_bus
vbus0 bus0 dut0 0
xbus1 bus1 vddi column_bus
vbus1 bus1 dut1 0
xbus2 bus2 vddi column_bus
vbus2 bus2 dut2 0
xbus3 bus3 vddi column_bus
vbus3 bus3 dut3 0
xbus4 bus4 vddi column_bus
vbus4 bus4 dut4 0
xbus5 bus5 vddi column_bus
vbus5 bus5 dut5 0
xbus6 bus6 vddi column_bus
vbus6 bus6 dut6 0
xbus7 bus7 vddi column_bus
vbus7 bus7 dut7 0

* sequencer inputs through 1 kOhm: 1 MHz clock, reset for the first 2.2 us
vclk clksrc 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 2.2u 0 2.202u {vdd})
rrst rstsrc rst_n 1k
rtest test 0 1k
rbyp byp 0 1k
rcsel0 csel0 0 1k
rcsel1 csel1 0 1k
rcsel2 csel2 0 1k

* the d_cosim outputs are zero until the co-simulation first runs, so the run starts
* from zero with uic and the bypass controls at their reset level instead of from an
* operating point in which every sink gate would float
.ic v(bypc0)={vdd} v(bypc1)={vdd} v(bypc2)={vdd} v(bypc3)={vdd}
+ v(bypc4)={vdd} v(bypc5)={vdd} v(bypc6)={vdd} v(bypc7)={vdd} v(bypc8)={vdd}
