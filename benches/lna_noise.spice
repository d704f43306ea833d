ASTRIQ LNA noise figure at 2.41 GHz
.include $ROOT/circuits/astriq_rx.spice
.include receiver_pins.spice

* ENABLE
ven en_drive vss {vdd}
ren en_drive en 1k

* RF SOURCE
* The source resistor is noiseless and its 290 K noise is added below, so the figure follows the
* standard definition at every corner temperature
vsource source vss dc 0 ac 1
rsource source rf_in 50 noisy=0

.control
noise v(xdut.rf_tail) vsource lin 1 2.41e9 2.41e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc

.end
