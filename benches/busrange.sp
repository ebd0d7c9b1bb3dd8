buslinesink column current against its bus level
.include $ROOT/benches/column_fixture.inc
.param vother=0.6

* bus steps 0.3, 0.55, 0.8 V after the second refresh, 5 us each
vbusd busdrv 0 pwl(0 0.55 100u 0.55 100.1u 0.3 105u 0.3 105.1u 0.55 110u 0.55 110.1u 0.8 115u 0.8)
rbusd busdrv busn 1k
cbusn busn 0 1p
vbus busn bus0 0

.control
save i(vbus)
tran 20n 115u
meas tran i_low find i(vbus) at=104.9u
meas tran i_mid find i(vbus) at=109.9u
meas tran i_high find i(vbus) at=114.9u
let i_max = max(max(i_low, i_mid), i_high)
let i_min = min(min(i_low, i_mid), i_high)
let delta_pct = 100 * (i_max - i_min) / i_mid
print delta_pct
.endc
.end
