buslinesink pixel follower gain from the photodiode to the bus
* select on, reset off, the photodiode driven from a bench source, and the column's
* 100 nA on a 1 pF bus

vdd vdd 0 {vdd}
xpix pd vdd vdd bus vdd 0 bls_pixel
cpd pd 0 10f
cbus bus 0 1p
ibus bus 0 100n

* the photodiode sits vdrop below VDD, so one sweep serves every corner
vdrop vdd pd 0

.control
dc vdrop 0 0.3 1m
meas dc bus_reset_v find v(bus) at=0
meas dc bus_low find v(bus) at=0.3
let gain = (bus_reset_v - bus_low) / 0.3
print gain bus_reset_v
.endc
.end
