Capacitor network of the column: one unit's charge, the feedback charge and COL's total capacitance
.include ../cells/column_array.spice
.include ../cells/ota.spice
.include ../cells/feedback_array.spice
.include ../cells/reset_switch.spice
.include ../cells/boost_timing.spice
.param vdd=1.2 vref=0.6 vcm=0.85 swing=0.6

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 25
VCM vcms 0 {vcm}
RCM vcms vcm 25
IB vdd ibias 10u
.nodeset v(ibias)=0.65

* COL and OUT are held by sources, as an OTA of infinite gain would hold COL. The OTA stays
* in place in compute mode so that its input capacitance counts in COL's total, but its output
* is held apart from OUT. Forced together with OUT, its first stage took the OUT step through
* Cc, and Cf read 686.6 fF at slow_hot against 685.6 fF with the output apart.
VCOL col 0 dc {vcm} ac 1
VOUT out 0 pwl(0 {vcm} 150n {vcm} 151n {vcm - swing})
VOUTA outa 0 {vcm}
VLOW lows 0 0
RLOW lows low 200

* Charge meter: COL's source current into 1 fF, so that v(charge) reads fC. The simulator
* integrates it with the circuit's own method; a meas integ of i(vcol) over the coarse time
* points read the unit's charge 1 % high.
FCHARGE 0 charge VCOL 1
CCHARGE charge 0 1f
RCHARGE charge 0 1e12

* row 0's activation rises at 100 ns; every weight is preloaded with 1
VX xs 0 pwl(0 0 100n 0 100.2n {vdd})
RX xs x0 200
Xarray vdd 0 vref low low low low low low low low low low low low low low low low low
+ x0 low low low low low low low low low low low low low low low col column_array
Xota vdd 0 col vcm outa ibias bst bstb ota
Xcf col out 0 feedback_array
Xrst vdd 0 low col out reset_switch
Xboost vdd 0 low low bst bstb boost_timing

* wires that join the leaves, as in the loop benches, and COL's wiring between the blocks
XJCOL col 0 cparasitic c=2.4f
XJOUT out 0 cparasitic c=6.5f
XW0 col 0 cparasitic c=0.1f

* row 0's latch on column_array's flat extraction, where x0/q is named x0_q
.ic v(xarray.x0_qb)=0

.control
set num_threads=1
save i(vcol) v(out) v(charge)

* COL's total capacitance, OUT held
op
ac lin 1 1meg 1meg
* The source takes in the current that charges COL, so it reads negative.
let col_total_ff = -1e15*imag(i(vcol))/(2*pi*1e6)
print col_total_ff

* Each charge is taken over 20 ns after its edge, less the drift of the 20 ns before.
* A failed meas keeps the old value, so each reading starts out impossible.
tran 0.05n 200n
let missing = -1e9
let charge_79 = missing
let charge_99 = missing
let charge_119 = missing
let charge_129 = missing
let charge_149 = missing
let charge_169 = missing
let out_before = missing
let out_after = missing
meas tran charge_79 find v(charge) at=79n
meas tran charge_99 find v(charge) at=99n
meas tran charge_119 find v(charge) at=119n
meas tran charge_129 find v(charge) at=129n
meas tran charge_149 find v(charge) at=149n
meas tran charge_169 find v(charge) at=169n
meas tran out_before find v(out) at=145n
meas tran out_after find v(out) at=169n
let readings = vector(8)
let readings[0] = charge_79
let readings[1] = charge_99
let readings[2] = charge_119
let readings[3] = charge_129
let readings[4] = charge_149
let readings[5] = charge_169
let readings[6] = out_before
let readings[7] = out_after
if vecmin(readings) > missing
  let unit_fc = (charge_119 - charge_99) - (charge_99 - charge_79)
  let feedback_fc = (charge_169 - charge_149) - (charge_149 - charge_129)
  let swing_v = out_before - out_after
  print unit_fc feedback_fc swing_v
else
  echo "network: a charge or OUT reading failed"
end
.endc
.end
