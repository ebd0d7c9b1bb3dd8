buslinesink whole circuit for the model bench, three refresh rounds
* the model is compared in the third round, where every column carries a
* correction made with the others held, as in the block run
.include $ROOT/benches/array_fixture.inc

.control
save i(vbus0) i(vbus1) i(vbus2) i(vbus3) i(vbus4) i(vbus5) i(vbus6) i(vbus7)
+ v(lsel0) v(lsel1) v(lsel2) v(lsel3) v(lsel4) v(lsel5) v(lsel6) v(lsel7) v(lsel8)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7)
tran 20n 342u uic
write array.raw i(vbus0) i(vbus1) i(vbus2) i(vbus3) i(vbus4) i(vbus5) i(vbus6) i(vbus7)
+ v(lsel0) v(lsel1) v(lsel2) v(lsel3) v(lsel4) v(lsel5) v(lsel6) v(lsel7) v(lsel8)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7)
.endc
.end
