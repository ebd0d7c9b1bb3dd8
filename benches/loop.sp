buslinesink calibration loop gain of column 0
.include $ROOT/spice/bls_sinkarray.spice
.include $ROOT/spice/buslinesink.spice

vdd vdd 0 {vdd}
rsup vdd vddi 1
iref vddi iref dc 100n

* slot 0 with column 0 on ICAL, the other columns in bypass on their buses and the spare
* on bus 0
xdut iref pad bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7
+ 0 0 0 0 0 0 0 0 0 0 vddi vddi vddi vddi vddi vddi vddi vddi
+ vddi 0 0 0 0 0 0 0 0 vddi 0 vddi 0 buslinesink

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

* the loop closes inside the column, so its switch is held open and the loop is closed
* here from OUT0 to G with the double-injection probe at G, through 20 kOhm for the
* switch (the margin moves by less than 0.2 degree from 1 Ohm to 100 kOhm)
rsw xdut.out0 loopout 20k
vinj xdut.xarray.xcol0.g loopout dc 0 ac 0
iinj 0 xdut.xarray.xcol0.g dc 0 ac 0

.control
op
print v(xdut.xarray.xcol0.g) v(xdut.vb) v(xdut.out0)

* voltage injection
alter vinj acmag=1
ac dec 50 1 1g
let tv = -v(loopout) / v(xdut.xarray.xcol0.g)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1 1g
let ti = i(vinj) / (1 - i(vinj))

* loop gain from both
let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac ugf_hz when gain_db=0 fall=last
meas ac phase_ugf find phase at=ugf_hz
meas ac f180_hz when phase=-180 fall=1
meas ac gain_f180 find gain_db at=f180_hz
let dc_gain_db = gain_db[0]
let unity_khz = ugf_hz / 1e3
let phase_margin_deg = 180 + phase_ugf
let gain_margin_db = -gain_f180
print dc_gain_db unity_khz phase_margin_deg gain_margin_db
.endc
.end
