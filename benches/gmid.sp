buslinesink sink gm/ID and inversion coefficient at the corner
* the sink of bls_column, two 0.2u/4u units in series, on a bench gate and a 0.3 V
* drain; in the array a 1 nA point is swamped by switch leakage at 70 C, and a
* diode-connected pair leaves saturation there

vdd vdd 0 {vdd}
vg g 0 0.3
vd d 0 0.3
xmna d g s 0 sg13_lv_nmos w=0.2u l=4u ng=1 m=1
xmnb s g 0 0 sg13_lv_nmos w=0.2u l=4u ng=1 m=1

* thermal voltage at the run's temperature
but ut 0 v = 8.617333e-5 * (temper + 273.15)

.control
dc vg 0 0.8 0.5m
let drain = -i(vd)
let gm_over_id = deriv(ln(drain))
meas dc gm_id find gm_over_id when drain=100n
meas dc gm_id_weak find gm_over_id when drain=1n

* slope factor from the weak-inversion limit at 1 nA, and the inversion
* coefficient at 100 nA from the EKV interpolation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC))
let slope_n = 1 / (v(ut)[0] * gm_id_weak)
let ratio = gm_id / gm_id_weak
let inversion_coefficient = ((2 / ratio - 1)^2 - 1) / 4
print slope_n inversion_coefficient

* drain sensitivity at 100 nA with the drain near VDSR
meas dc vg_100n find v(g) when drain=100n
alter vg dc = vg_100n
dc vd 0.15 0.25 1m
let drain_d = -i(vd)
let sensitivity = deriv(ln(drain_d)) * 100 / 1000
meas dc drain_sens_pct_per_mv find sensitivity at=0.2
.endc
.end
