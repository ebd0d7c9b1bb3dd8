buslinesink held noise of column 0 in its calibration slot
.include $ROOT/benches/slot_fixture.inc

* noise analysis stops under KLU, so the deck sets the solver itself
.option sparse
iref vddi iref dc 100n ac 1
vsmp0 smp0 vddi 0

* replica for gm/ID: column 0 of a second array, diode-connected on 100 nA with a
* reference of its own, the other columns in bypass on a fixed level
irr vddi irefr dc 100n
xrref irefr vbr vdsrr vbbr icalr 0 vddi 0 bls_ref
vrout routs 0 0.6
xrarray outr routs routs routs routs routs routs routs routs vbr vdsrr vbbr
+ vddi 0 0 0 0 0 0 0 0 0 vddi vddi vddi vddi vddi vddi vddi vddi vddi 0 bls_sinkarray
irep vddi outr dc 100n

* kT/C on 2.2 pF through an ideal resistor, a kit switch and a kit poly resistor
vck ck 0 dc 0.4 ac 1
rck ck ckr 10k
cckr ckr 0 2.2p
xckn ck vddi cks 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
ccks cks 0 2.2p
xckp ck ckp 0 rppd w=0.5u l=3.5u m=1 b=0
cckp ckp 0 2.2p

.control
op
print v(xarray.xcol0.g) v(vb) v(out0)

noise v(ckr) vck dec 20 1 100g
set ktc_ref = $&onoise_total
noise v(cks) vck dec 20 1 100g
set ktc_switch = $&onoise_total
noise v(ckp) vck dec 20 1 100g
set ktc_poly = $&onoise_total

* the held value is the charge on Cc, so the output is G against VB, from 1 kHz because
* flicker noise slower than the 90 us renewal is nearly common to successive refreshes
* and the sink's own is auto-zeroed
noise v(xarray.xcol0.g, vb) iref dec 20 1k 1g
set held = $&onoise_total
noise v(xarray.xcol0.g) iref dec 20 1k 1g
set gate = $&onoise_total

* the first point of a sweep can land off the curve, so it is not used
dc irep 97n 103n 1n
let gm_id = ln(101/99) / (v(outr)[4] - v(outr)[2])
let ktc_check = $ktc_switch / $ktc_ref
let ktc_poly_check = $ktc_poly / $ktc_ref
let gate_noise_uv = 1e6 * $gate
let held_noise_uv = 1e6 * $held
let held_noise_ktc = ($held / $ktc_ref)^2
let held_noise_pct = 100 * gm_id * $held
print ktc_check ktc_poly_check gm_id gate_noise_uv held_noise_uv held_noise_ktc held_noise_pct

* kit devices far from kT/C would leave the estimate without its noise sources
if abs(ktc_check - 1) gt 0.1 or abs(ktc_poly_check - 1) gt 0.1
  echo Error: kit devices on 2.2 pF give $&ktc_check and $&ktc_poly_check of kT/C
end
.endc
.end
