buslinesink hold droop of one calibrated column
.include $ROOT/benches/column_fixture.inc
.param vother={vbus}

* column bus with its ammeter
vbusd busdrv 0 {vbus}
rbusd busdrv busn 1k
cbusn busn 0 1p
vbus busn bus0 0

.control
save i(vbus)
tran 20n 205u
write hold.raw i(vbus)
meas tran served find i(vbus) at=101u
.endc
.end
