buslinesink start-up aid leakage once the reference runs
vdd vdd 0 {vdd}
iref vdd iref 100n
xref iref vb vdsr vbb ical 0 vdd 0 bls_ref

* replicas of the kick devices and the detector, biased from the reference's operating
* point; the extracted netlist renumbers its devices, so their own currents can't be probed
vks_d ksd 0 {vdd}
vks_g ksg 0 0
vks_s kss 0 0
xrks ksd ksg kss 0 sg13_lv_nmos w=0.6u l=1u ng=1 m=1
vkg_d kgd 0 {vdd}
vkg_g kgg 0 0
vkg_s kgs 0 0
xrkg kgd kgg kgs 0 sg13_lv_nmos w=0.15u l=1u ng=1 m=1
vkn_d knd 0 0
vkn_g kng 0 0
xrkn knd kng 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

.control
op
let kd = v(xref.kd)
let vb_op = v(vb)
let cgr = v(xref.cgr)
let vbb_op = v(vbb)
alter vks_g dc = kd
alter vks_s dc = vb_op
alter vkg_g dc = kd
alter vkg_s dc = cgr
alter vkn_d dc = kd
alter vkn_g dc = vbb_op
op
let kd_mv = 1000 * v(xref.kd)

* off-state current of the kick devices into vb and the reference cascode gate
let leak_vb_pa = 1e12 * abs(i(vks_s))
let leak_cgr_pa = 1e12 * abs(i(vkg_s))

* gate current of the detector, which stays on with its gate on vbb
let leak_vbb_pa = 1e12 * abs(i(vkn_g))
let leak_pa = leak_vb_pa + leak_cgr_pa + leak_vbb_pa

print kd_mv leak_vb_pa leak_cgr_pa leak_vbb_pa leak_pa
.endc
.end
