buslinesink held noise of column 0 in its calibration slot
.include $ROOT/spice/bls_sinkarray.spice
.include $ROOT/spice/buslinesink.spice

* noise analysis stops under KLU, so the deck sets the solver itself
.option sparse

vdd vdd 0 {vdd}
rsup vdd vddi 1
iref vddi iref dc 100n ac 1

* slot 0 with column 0 diode-connected onto ICAL and the spare on bus 0, the other
* columns in bypass, which gives their held gates an operating point with no floating node
xdut iref pad bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7
+ vddi 0 0 0 0 0 0 0 0 0 vddi vddi vddi vddi vddi vddi vddi vddi
+ vddi 0 0 0 0 0 0 0 0 vddi 0 vddi 0 buslinesink

vpadsrc padsrc 0 0.6
rpad padsrc pad 1k

* each bus loaded by a pixel in reset and 1 pF
.subckt busload bus vdd
xpix vdd 0 vdd bus vdd 0 bls_pixel
cbus bus 0 1p
.ends
xl0 bus0 vddi busload
xl1 bus1 vddi busload
xl2 bus2 vddi busload
xl3 bus3 vddi busload
xl4 bus4 vddi busload
xl5 bus5 vddi busload
xl6 bus6 vddi busload
xl7 bus7 vddi busload

* replica column for gm/ID, diode-connected on 100 nA with a reference of its own
irr vddi irefr dc 100n
xrref irefr vbr vcasr icalr 0 vddi 0 bls_ref
xrcol outr vbr vcasr vddi 0 vddi 0 bls_column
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
print v(xdut.xarray.xcol0.g) v(xdut.vb) v(xdut.out0)

noise v(ckr) vck dec 20 1 100g
set ktc_ref = $&onoise_total
noise v(cks) vck dec 20 1 100g
set ktc_switch = $&onoise_total
noise v(ckp) vck dec 20 1 100g
set ktc_poly = $&onoise_total

* the held value is the charge on Cc, so the output is G against VB, from 1 kHz because
* flicker noise slower than the 90 us renewal is nearly common to successive refreshes
* and the sink's own is auto-zeroed
noise v(xdut.xarray.xcol0.g, xdut.vb) iref dec 20 1k 1g
set held = $&onoise_total
noise v(xdut.xarray.xcol0.g) iref dec 20 1k 1g
set gate = $&onoise_total

dc irep 99n 101n 2n
let gm_id = ln(101/99) / (v(outr)[1] - v(outr)[0])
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
