bls_ref calibration copy against the reference

vdd vdd 0 {vdd}
vsup vdd vddr 0
iref vddr iref 100n
xref iref vb vdsr vbb ical vddr vddr 0 bls_ref

* ical held at the gate level of a sink, as in calibration
vline ical line 0
eline line 0 vb 0 1

.control
op
let ical_na = 1e9 * i(vline)
let copy_err_pct = abs(ical_na - 100)
let vb_mv = 1000 * v(vb)
let vdsr_mv = 1000 * v(vdsr)
let vbb_mv = 1000 * v(vbb)
let ref_vds_mv = 1000 * v(xref.ndr)
let copy_vds_mv = 1000 * v(xref.ndc)
let vds_match_mv = abs(ref_vds_mv - copy_vds_mv)
let supply_na = 1e9 * i(vsup)
print ical_na copy_err_pct vb_mv vdsr_mv vbb_mv ref_vds_mv copy_vds_mv vds_match_mv supply_na
.endc
.end
