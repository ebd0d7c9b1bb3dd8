buslinesink calibration loop gain of column 0
.include $ROOT/benches/slot_fixture.inc

iref vddi iref dc 100n
vsmp0 smp0 0 0

* the loop closes inside the column, so its switch is held open and the loop is closed
* here from OUT0 to G with the double-injection probe at G, through 20 kOhm for the
* switch (the margin moves by less than 0.2 degree from 1 Ohm to 100 kOhm)
rsw out0 loopout 20k
vinj xarray.xcol0.g loopout dc 0 ac 0
iinj 0 xarray.xcol0.g dc 0 ac 0

.control
op
print v(xarray.xcol0.g) v(vb) v(out0)

* voltage injection
alter vinj acmag=1
ac dec 50 1 1g
let tv = -v(loopout) / v(xarray.xcol0.g)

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
