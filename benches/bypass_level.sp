buslinesink bypass level and calibration copy against the reference
.include $ROOT/spice/bls_sinkarray.spice

vdd vdd 0 {vdd}
vref vdd vddr 0
iref vdd iref 100n
xref iref vb vdsr vbb ical vddr vddr 0 bls_ref

* line held at the gate level, as in calibration
vline ical line 0
eline line 0 vb 0 1

* every gate on vb, every bus at 0.6 V
xarray out0 out1 out2 out3 out4 out5 out6 out7 outs vb vdsr vbb
+ 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 bls_sinkarray
vo0 out0 0 0.6
vo1 out1 0 0.6
vo2 out2 0 0.6
vo3 out3 0 0.6
vo4 out4 0 0.6
vo5 out5 0 0.6
vo6 out6 0 0.6
vo7 out7 0 0.6
vo8 outs 0 0.6

.control
op
let total = -(i(vo0) + i(vo1) + i(vo2) + i(vo3) + i(vo4) + i(vo5) + i(vo6) + i(vo7) + i(vo8))
let bypass_mean_na = 1e9 * total / 9
let bypass_err_pct = abs(bypass_mean_na - 100)
let ical_na = 1e9 * i(vline)
let ical_err_pct = abs(ical_na - 100)
let sink_vds_mv = 1000 * v(xarray.xcol0.nd)
let ref_vds_mv = 1000 * v(xref.ndr)
let vdsr_mv = 1000 * v(vdsr)
let headroom_mv = 1000 * (v(vb) - v(vdsr))
let nd_match_mv = abs(sink_vds_mv - ref_vds_mv)
let supply_na = 1e9 * i(vref) + 100
print bypass_mean_na bypass_err_pct ical_na ical_err_pct sink_vds_mv ref_vds_mv vdsr_mv headroom_mv nd_match_mv supply_na
set ical_at_vg = $&ical_na

* line raised to vdd minus 0.35 V
let headroom_gain = ($&v(vdd) - 0.35) / v(vb)
alter eline gain = $&headroom_gain
op
let ical_headroom_pct = abs(1e9 * i(vline) - $ical_at_vg) / $ical_at_vg * 100
print ical_headroom_pct
.endc
.end
