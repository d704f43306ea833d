ASTRIQ tail servo loop phase margin
.include $ROOT/circuits/astriq_rx.spice
.include receiver_pins.spice

* ENABLE
ven en_drive vss {vdd}
ren en_drive en 1k

* RF SOURCE
vsource source vss 0
rsource source rf_in 50

* LOOP BREAK
* Tian's two-injection method at the servo's sensing gate. The sensing device in the bias block is
* scaled to nothing in .control, and this copy of it (same kit device and size as xsv_b) senses the
* probe side, so the loop is broken at a gate with no other path around it.
vprobe probe xdut.xbias.sv_sense dc 0 ac 0
iprobe vss probe dc 0 ac 0
xsv_b_copy xdut.xbias.sv_pb probe xdut.xbias.sv_tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74

.control
alter @m.xdut.xbias.xsv_b.msky130_fd_pr__nfet_01v8_lvt[m] = 1e-9

* VOLTAGE INJECTION
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e4 1e11
let ratio_v = -v(xdut.xbias.sv_sense)/v(probe)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e4 1e11
let forward = -i(vprobe)
let ratio_i = -forward/(forward + 1)
let ratio_v = ac1.ratio_v
let loop_gain = (ratio_v*ratio_i - 1)/(ratio_v + ratio_i + 2)

* MARGIN AT EVERY UNITY CROSSING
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
  let dc_gain_db = gain_db[0]
  print phase_margin_deg dc_gain_db
else
  echo "the loop gain never reaches unity"
end
.endc

.end
