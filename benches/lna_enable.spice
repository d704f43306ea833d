ASTRIQ LNA operating point settling after the enable edge
.include $ROOT/circuits/astriq_rx.spice
.include receiver_pins.spice

* ENABLE
* en rises at 10 ns in 100 ps, and the run starts from the power-down operating point
ven en_drive vss pwl(0 0 10n 0 10.1n {vdd})
ren en_drive en 1k

* RF SOURCE
vsource source vss 0
rsource source rf_in 50

.control
* The slowest settling is the CS gate bias, about 200 ns at ff, so the record is 1 us
tran 20p 1u 0 20p

* FINAL VALUES
* Each name holds -1 until its measure succeeds, so a failed one leaves no figure
let out_final = -1
let tail_final = -1
meas tran out_final avg v(xdut.xlna.out) from=900n to=1u
meas tran tail_final avg v(xdut.rf_tail) from=900n to=1u

* LAST EXCURSION BEYOND 1 %
if out_final gt 0 and tail_final gt 0
  let out_outside = abs(v(xdut.xlna.out) - out_final) gt 0.01*abs(out_final)
  let tail_outside = abs(v(xdut.rf_tail) - tail_final) gt 0.01*abs(tail_final)
  let last = vecmax(time*out_outside)
  if vecmax(time*tail_outside) gt last
    let last = vecmax(time*tail_outside)
  end
  let settle_ns = 0
  if last gt 10e-9
    let settle_ns = (last - 10e-9)*1e9
  end
  print settle_ns
else
  echo "no settled value was measured"
end
.endc

.end
