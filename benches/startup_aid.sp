buslinesink start-up aid leakage once the reference runs
vdd vdd 0 {vdd}
iref vdd iref 100n
xref iref vb vdsr vbb ical 0 vdd 0 bls_ref

.control
op
let kd_mv = 1000 * v(xref.kd)

* off-state current of the kick devices into vb and the reference cascode gate
let leak_vb_pa = 1e12 * abs(@n.xref.xmks.nsg13_lv_nmos[ise])
let leak_cgr_pa = 1e12 * abs(@n.xref.xmkg.nsg13_lv_nmos[ise])

* gate current of the detector, which stays on with its gate on vbb
let leak_vbb_pa = 1e12 * abs(@n.xref.xmkn.nsg13_lv_nmos[ige])
let leak_pa = leak_vb_pa + leak_cgr_pa + leak_vbb_pa

print kd_mv leak_vb_pa leak_cgr_pa leak_vbb_pa leak_pa
.endc
.end
