ASTRIQ LNA feedback loop phase margin
.include $ROOT/circuits/astriq_rx.spice
.include receiver_pins.spice

* ENABLE
ven en_drive vss {vdd}
ren en_drive en 1k

* RF SOURCE
vsource source vss 0
rsource source rf_in 50

* LOOP BREAK
* Tian's two-injection method at the follower output. The LNA's own feedback capacitor is set to
* nothing in .control, and this copy of it (same kit device and size as xcfb in the lna subcircuit)
* closes the loop through the probe, so the loop is broken at a node with no other path around it.
vprobe probe xdut.xlna.fb dc 0 ac 0
iprobe vss probe dc 0 ac 0
xcfb_copy xdut.xlna.fb_mid probe sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
alter @c.xdut.xlna.xcfb.c1[capacitance] = 1e-21

* VOLTAGE INJECTION
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e4 1e11
let ratio_v = -v(xdut.xlna.fb)/v(probe)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e4 1e11
let forward = -i(vprobe)
let ratio_i = -forward/(forward + 1)
let ratio_v = ac1.ratio_v
let loop_gain = (ratio_v*ratio_i - 1)/(ratio_v + ratio_i + 2)

* MARGIN AT EVERY UNITY CROSSING
* loop_gain is the return ratio, positive in band, so the margin is 180 less the phase magnitude
let gain_db = db(loop_gain)
let phase = 180/pi*cph(loop_gain)
let points = length(gain_db)
let worst = 1000
let index = 1
while index < points
  let before = gain_db[index - 1]
  let after = gain_db[index]
  if (before ge 0 and after lt 0) or (before lt 0 and after ge 0)
    let fraction = before/(before - after)
    let angle = phase[index - 1] + fraction*(phase[index] - phase[index - 1])
    let angle = angle - 360*floor((angle + 180)/360)
    let margin = 180 - abs(angle)
    if margin lt worst
      let worst = margin
    end
  end
  let index = index + 1
end

* A loop gain that never reaches unity has no phase margin, so nothing is printed then
if worst lt 1000
  let phase_margin_deg = worst
  print phase_margin_deg
else
  echo "the loop gain never reaches unity"
end
.endc

.end
