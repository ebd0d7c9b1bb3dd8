buslinesink column settling after its refresh and after a pixel step
.include $ROOT/benches/column_fixture.inc
.param vother=0.6

* two pixels on a 1 pF bus: A in reset until 130 us, then B at the 0.35 V level
xpa pda rsta sela busn vddi 0 bls_pixel
xpb pdb rstb selb busn vddi 0 bls_pixel
cpda pda 0 10f
cbusn busn 0 1p
vbus busn bus0 0
rrsta rsta 0 1k
rrstb vddi rstb 1k
vpdb pdbsrc 0 0.7
rpdb pdbsrc pdb 1k
cpdb pdb 0 10f
vsela selasrc 0 pwl(0 {vdd} 130u {vdd} 130.002u 0)
rsela selasrc sela 1k
vselb selbsrc 0 pwl(0 0 130.01u 0 130.012u {vdd})
rselb selbsrc selb 1k

* replica pixel on an ideal 100 nA sink, only to find the photodiode level
xpr pdr vddi vddi busr vddi 0 bls_pixel
vpdr pdr 0 0.7
ir busr 0 100n

.control
save i(vbus) v(busn) v(busr) v(pdr)
dc vpdr 0.2 1.32 0.002
meas dc pd_level find v(pdr) when v(busr)=0.35
alter vpdb dc = $&pd_level
tran 20n 170u
meas tran i_ref1 find i(vbus) at=109u
meas tran i_end1 find i(vbus) at=119u
meas tran i_mid1 find i(vbus) at=114u
meas tran i_ref2 find i(vbus) at=140u
meas tran i_end2 find i(vbus) at=150u
meas tran i_mid2 find i(vbus) at=145u
meas tran v_start find v(busn) at=129u
meas tran v_ten find v(busn) at=140u
meas tran v_final find v(busn) at=165u
let err_refresh = abs(i_ref1 - i_end1) / i_end1
let err_step = abs(i_ref2 - i_end2) / i_end2
let error_pct = 100 * max(err_refresh, err_step)
let error15_pct = 100 * max(abs(i_ref1 - i_mid1) / i_mid1, abs(i_ref2 - i_mid2) / i_mid2)
let bus_error_pct = 100 * abs(v_ten - v_final) / v_final
print error_pct error15_pct bus_error_pct
.endc
.end
