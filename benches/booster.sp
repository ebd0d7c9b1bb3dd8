buslinesink booster loop gain of a column in use and in calibration
* the column's own devices with the loop opened between the booster output and the
* cascode gate (build/netlist/bls_column_open.spice, typed out by make)
.include $ROOT/build/netlist/bls_column_open.spice

vdd vdd 0 {vdd}
iref vdd iref 100n
xref iref vb vdsr vbb ical vdd vdd 0 bls_ref

* in use: gate on vb through the bypass switch, out on a 1 pF bus with a pixel in reset
xuse busu vb vdsr vbb 0 vdd vdd 0 cgu cgateu bls_column_open
xpix vdd 0 vdd busu vdd 0 bls_pixel
cbus busu 0 1p
vinju cgateu cgu dc 0 ac 0
iinju 0 cgateu dc 0 ac 0

* in calibration: diode through its own switch on a 30 fF line fed by ical
xcal ical vb vdsr vbb vdd 0 vdd 0 cgc cgatec bls_column_open
cline ical 0 30f
vinjc cgatec cgc dc 0 ac 0
iinjc 0 cgatec dc 0 ac 0

.control
op
print v(vb) v(vdsr) v(vbb) v(busu) v(ical) v(cgu) v(cgc)
foreach mode u c
  * voltage injection
  alter vinj$mode acmag=1
  ac dec 50 10 10g
  let tv = -v(cg$mode) / v(cgate$mode)
  set voltage_plot = $curplot
  * current injection
  alter vinj$mode acmag=0
  alter iinj$mode acmag=1
  ac dec 50 10 10g
  alter iinj$mode acmag=0
  let ti = i(vinj$mode) / (1 - i(vinj$mode))
  let gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac ugf_hz when gain_db=0 fall=last
  meas ac phase_ugf find phase at=ugf_hz
  let dc_gain_db = gain_db[0]
  let unity_mhz = ugf_hz / 1e6
  let margin = 180 + phase_ugf
  print dc_gain_db unity_mhz margin
  set pm_$mode = $&margin
end
let pm_use_deg = $pm_u
let pm_cal_deg = $pm_c
let phase_margin_deg = min(pm_use_deg, pm_cal_deg)
print pm_use_deg pm_cal_deg phase_margin_deg
.endc
.end
