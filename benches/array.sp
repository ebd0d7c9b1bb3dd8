buslinesink whole circuit, eight columns and the spare refreshed in turn by the sequencer
.include $ROOT/benches/array_fixture.inc

.control
save i(vbus0) i(vbus1) i(vbus2) i(vbus3) i(vbus4) i(vbus5) i(vbus6) i(vbus7)
+ v(lsel0) v(lsel1) v(lsel2) v(lsel3) v(lsel4) v(lsel5) v(lsel6) v(lsel7) v(lsel8)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(xdut.vdsr)
tran 20n 252u uic
write array.raw i(vbus0) i(vbus1) i(vbus2) i(vbus3) i(vbus4) i(vbus5) i(vbus6) i(vbus7)
+ v(lsel0) v(lsel1) v(lsel2) v(lsel3) v(lsel4) v(lsel5) v(lsel6) v(lsel7) v(lsel8)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(xdut.vdsr)
.endc
.end
