ASTRIQ LNA input match and gain at 2.41 GHz
.include $ROOT/circuits/astriq_rx.spice
.include receiver_pins.spice

* ENABLE
ven en_drive vss {vdd}
ren en_drive en 1k

* RF SOURCE
vsource source vss dc 0 ac 1
rsource source rf_in 50

.control
ac lin 1 2.41e9 2.41e9
* The source is 1 V open circuit behind 50 ohm, so 2 v(rf_in) - 1 is the reflection
let s11_db = db(2*v(rf_in) - 1)
let gain_db = db(v(xdut.rf_tail)/v(rf_in))
print s11_db
print gain_db
.endc

.end
