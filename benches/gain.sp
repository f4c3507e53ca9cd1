OTA open-loop DC gain at three output levels
.include ../cells/ota.spice
.param vdd=1.2 vref=0.6 vcm=0.85 target=0.55

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
IB vdd nb 10u
Xdut vdd 0 inn vcm out nb 0 vdd ota

* A bounded servo sets the DC input that holds OUT at its target; the 1 GH choke opens that
* loop above a millihertz, and the AC input reaches INN through the 1 F capacitor.
Eservo srv 0 vol='vcm + 0.2*tanh(50*(v(out) - target))'
Lservo srv inn 1G
VAC ac 0 0 ac 1
Cac inn ac 1

* the feedback array, the column and the next stage as the load
CL out 0 0.9p
* Newton finds this high-gain loop's operating point at slow_cold only with a shunt of
* 1 TOhm on every node; that is a thousand times below COL's 1 GOhm DC path.
.option rshunt=1e12
.nodeset v(out)={target} v(inn)={vcm}

* Replicas for vdsat. The OTA's own devices are not probed, because extraction splits and
* renumbers them, so each replica copies its device's terminal voltages from the OTA's nets.
ER1D r1d 0 xdut.mir 0 1
ER1G r1g 0 inn 0 1
ER2D r2d 0 xdut.n1 0 1
ER2G r2g 0 vcm 0 1
ERT rt 0 xdut.tail 0 1
ERB rb 0 nb 0 1
ERN1 rn1 0 xdut.n1 0 1
ERO ro 0 out 0 1
ERS rs 0 xdut.sink 0 1
XR1 r1d r1g rt 0 sg13_lv_nmos w=15u l=1.5u ng=2
XR2 r2d r2g rt 0 sg13_lv_nmos w=15u l=1.5u ng=2
XR5 rt rb 0 0 sg13_hv_nmos w=240u l=4u ng=24
XR6 ro rn1 vdd vdd sg13_lv_pmos w=1000u l=0.5u ng=100
XR7 ro rs 0 0 sg13_hv_nmos w=800u l=4u ng=80

.control
set num_threads=1
let levels = vector(3)
let gain_db = vector(3)
let miss_mv = vector(3)
let headroom = vector(5)
let index = 0
foreach level 0.25 0.55 0.85
  let levels[index] = $level
  alterparam target = $level
  reset
  op
  let miss_mv[index] = 1000*(v(out) - levels[index])
  if index = 0
    let headroom[4] = 1000*(v(out) - @n.xr7.nsg13_hv_nmos[vdss])
  end
  if index = 2
    let headroom[0] = 1000*(v(xdut.mir) - v(xdut.tail) - @n.xr1.nsg13_lv_nmos[vdss])
    let headroom[1] = 1000*(v(xdut.n1) - v(xdut.tail) - @n.xr2.nsg13_lv_nmos[vdss])
    let headroom[2] = 1000*(v(xdut.tail) - @n.xr5.nsg13_hv_nmos[vdss])
    let headroom[3] = 1000*(v(vdd) - v(out) - @n.xr6.nsg13_lv_pmos[vdss])
  end
  ac lin 1 1 1
  let gain_db[index] = db(-v(out))
  let index = index + 1
end
let gain_025_db = gain_db[0]
let gain_055_db = gain_db[1]
let gain_085_db = gain_db[2]
let gain_min_db = vecmin(gain_db)
let level_miss_mv = vecmax(abs(miss_mv))
print gain_025_db gain_055_db gain_085_db gain_min_db level_miss_mv
if level_miss_mv > 10
  echo Error: the servo left OUT more than 10 mV from its level
end
let headroom_m1_mv = headroom[0]
let headroom_m2_mv = headroom[1]
let headroom_m5_mv = headroom[2]
let headroom_m6_mv = headroom[3]
let headroom_m7_mv = headroom[4]
print headroom_m1_mv headroom_m2_mv headroom_m5_mv headroom_m6_mv headroom_m7_mv
.endc
.end
