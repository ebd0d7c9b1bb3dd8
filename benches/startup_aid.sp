buslinesink start-up aid leakage once the reference runs
vdd vdd 0 {vdd}
iref vdd iref 100n
xref iref vb vcas ical 0 vdd 0 bls_ref

.control
op
let kd_mv = 1000 * v(xref.kd)

* off-state current of the kick devices into vb, vcas and pv
let leak_vb_pa = 1e12 * abs(@n.xref.xmks.nsg13_lv_nmos[ise] + @n.xref.xmkv.nsg13_lv_nmos[ise])
let leak_vcas_pa = 1e12 * abs(@n.xref.xmkw.nsg13_lv_nmos[ise])
let leak_pv_pa = 1e12 * abs(@n.xref.xmkv.nsg13_lv_nmos[ide])
let leak_pa = leak_vb_pa + leak_vcas_pa + leak_pv_pa

* gate current of the detector, a standing load on vcas
let gate = @n.xref.xmkn1.nsg13_lv_nmos[ige] + @n.xref.xmkn2.nsg13_lv_nmos[ige] + @n.xref.xmkn3.nsg13_lv_nmos[ige] + @n.xref.xmkn4.nsg13_lv_nmos[ige]
let gate = gate + @n.xref.xmkn5.nsg13_lv_nmos[ige] + @n.xref.xmkn6.nsg13_lv_nmos[ige] + @n.xref.xmkn7.nsg13_lv_nmos[ige] + @n.xref.xmkn8.nsg13_lv_nmos[ige]
let detector_gate_pa = 1e12 * abs(gate)

print kd_mv leak_vb_pa leak_vcas_pa leak_pv_pa leak_pa detector_gate_pa
.endc
.end
