* column array write, hold and plate settling

.include ../cells/weight_cell.spice
.include ../cells/write_driver.spice
.include ../cells/column_array.spice

* timing
.param slot=25n wl_delay=2.5n wl_top=19.8n
.param phase_a=5n phase_b=480n
.param kick=0.37

* supplies and references
VVDD vdd 0 {vdd}
VVREF vref_source 0 {vref}
RVREF vref_source vref 25

* COL stands in for the amplifier's virtual ground. The 0.6 pF is Cf with OUT
* taken as AC ground, and the 200 Ohm pulls COL back in about 0.3 ns. The real
* amplifier takes tens of ns, so here every plate has to deliver its whole charge
* inside the 2 ns window, which is the harder case for the plate driver. The
* source also kicks COL by the full 0.37 V of a 16-count edge, up with X high and
* down with X low, while the rows hold their weights.
VVCM vcm_source 0 PWL(0 {vcm} 425n {vcm} 425.2n {vcm+kick} 435n {vcm+kick}
+ 435.2n {vcm} 455n {vcm} 455.2n {vcm-kick} 465n {vcm-kick} 465.2n {vcm}
+ 900n {vcm} 900.2n {vcm+kick} 910n {vcm+kick} 910.2n {vcm})
RVCM vcm_source col 200
CCOL col 0 0.6p

* write data: pattern 1001 1010 0101 1100 (row 0 first), then all ones
VDIN din_source 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd}
+ 130n {vdd} 130.2n 0 155n 0 155.2n {vdd} 180n {vdd} 180.2n 0
+ 230n 0 230.2n {vdd} 255n {vdd} 255.2n 0 280n 0 280.2n {vdd}
+ 355n {vdd} 355.2n 0 480n 0 480.2n {vdd})
RDIN din_source din 200

* word lines, one 20 ns pulse per row in each write phase
VWL0 wl_source0 0 PULSE(0 {vdd} {phase_a+0*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL1 wl_source1 0 PULSE(0 {vdd} {phase_a+1*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL2 wl_source2 0 PULSE(0 {vdd} {phase_a+2*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL3 wl_source3 0 PULSE(0 {vdd} {phase_a+3*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL4 wl_source4 0 PULSE(0 {vdd} {phase_a+4*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL5 wl_source5 0 PULSE(0 {vdd} {phase_a+5*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL6 wl_source6 0 PULSE(0 {vdd} {phase_a+6*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL7 wl_source7 0 PULSE(0 {vdd} {phase_a+7*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL8 wl_source8 0 PULSE(0 {vdd} {phase_a+8*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL9 wl_source9 0 PULSE(0 {vdd} {phase_a+9*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL10 wl_source10 0 PULSE(0 {vdd} {phase_a+10*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL11 wl_source11 0 PULSE(0 {vdd} {phase_a+11*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL12 wl_source12 0 PULSE(0 {vdd} {phase_a+12*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL13 wl_source13 0 PULSE(0 {vdd} {phase_a+13*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL14 wl_source14 0 PULSE(0 {vdd} {phase_a+14*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
VWL15 wl_source15 0 PULSE(0 {vdd} {phase_a+15*slot+wl_delay} 0.2n 0.2n {wl_top} {phase_b-phase_a})
RWL0 wl_source0 wl0 200
RWL1 wl_source1 wl1 200
RWL2 wl_source2 wl2 200
RWL3 wl_source3 wl3 200
RWL4 wl_source4 wl4 200
RWL5 wl_source5 wl5 200
RWL6 wl_source6 wl6 200
RWL7 wl_source7 wl7 200
RWL8 wl_source8 wl8 200
RWL9 wl_source9 wl9 200
RWL10 wl_source10 wl10 200
RWL11 wl_source11 wl11 200
RWL12 wl_source12 wl12 200
RWL13 wl_source13 wl13 200
RWL14 wl_source14 wl14 200
RWL15 wl_source15 wl15 200

* activations, all rows together after each write phase
VX x_source 0 PWL(0 0 410n 0 410.2n {vdd} 445n {vdd} 445.2n 0
+ 890n 0 890.2n {vdd} 920n {vdd} 920.2n 0)
RX0 x_source x0 200
RX1 x_source x1 200
RX2 x_source x2 200
RX3 x_source x3 200
RX4 x_source x4 200
RX5 x_source x5 200
RX6 x_source x6 200
RX7 x_source x7 200
RX8 x_source x8 200
RX9 x_source x9 200
RX10 x_source x10 200
RX11 x_source x11 200
RX12 x_source x12 200
RX13 x_source x13 200
RX14 x_source x14 200
RX15 x_source x15 200

XDUT vdd 0 vref din
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ col column_array

* Every row starts opposite to the first pattern, so every row flips in the
* first write phase. Without this the operating point can leave latches
* balanced at mid-supply.
.ic v(xdut.x0.q)=0 v(xdut.x1.qb)=0 v(xdut.x2.qb)=0 v(xdut.x3.q)=0
.ic v(xdut.x4.q)=0 v(xdut.x5.qb)=0 v(xdut.x6.q)=0 v(xdut.x7.qb)=0
.ic v(xdut.x8.qb)=0 v(xdut.x9.q)=0 v(xdut.x10.qb)=0 v(xdut.x11.q)=0
.ic v(xdut.x12.q)=0 v(xdut.x13.q)=0 v(xdut.x14.qb)=0 v(xdut.x15.qb)=0

.control
set num_threads=1
compose pattern values 1 0 0 1 1 0 1 0 0 1 0 1 1 1 0 0

save v(vdd) v(vref_source)
save v(wl0) v(x0) v(xdut.x0.q) v(xdut.x0.qb) v(xdut.x0.plate)
save v(wl1) v(x1) v(xdut.x1.q) v(xdut.x1.qb) v(xdut.x1.plate)
save v(wl2) v(x2) v(xdut.x2.q) v(xdut.x2.qb) v(xdut.x2.plate)
save v(wl3) v(x3) v(xdut.x3.q) v(xdut.x3.qb) v(xdut.x3.plate)
save v(wl4) v(x4) v(xdut.x4.q) v(xdut.x4.qb) v(xdut.x4.plate)
save v(wl5) v(x5) v(xdut.x5.q) v(xdut.x5.qb) v(xdut.x5.plate)
save v(wl6) v(x6) v(xdut.x6.q) v(xdut.x6.qb) v(xdut.x6.plate)
save v(wl7) v(x7) v(xdut.x7.q) v(xdut.x7.qb) v(xdut.x7.plate)
save v(wl8) v(x8) v(xdut.x8.q) v(xdut.x8.qb) v(xdut.x8.plate)
save v(wl9) v(x9) v(xdut.x9.q) v(xdut.x9.qb) v(xdut.x9.plate)
save v(wl10) v(x10) v(xdut.x10.q) v(xdut.x10.qb) v(xdut.x10.plate)
save v(wl11) v(x11) v(xdut.x11.q) v(xdut.x11.qb) v(xdut.x11.plate)
save v(wl12) v(x12) v(xdut.x12.q) v(xdut.x12.qb) v(xdut.x12.plate)
save v(wl13) v(x13) v(xdut.x13.q) v(xdut.x13.qb) v(xdut.x13.plate)
save v(wl14) v(x14) v(xdut.x14.q) v(xdut.x14.qb) v(xdut.x14.plate)
save v(wl15) v(x15) v(xdut.x15.q) v(xdut.x15.qb) v(xdut.x15.plate)
tran 50p 940n

* inner nets, each named once so that an extracted netlist's flat names can stand in
let q0 = v(xdut.x0.q)
let qb0 = v(xdut.x0.qb)
let plate0 = v(xdut.x0.plate)
let q1 = v(xdut.x1.q)
let qb1 = v(xdut.x1.qb)
let plate1 = v(xdut.x1.plate)
let q2 = v(xdut.x2.q)
let qb2 = v(xdut.x2.qb)
let plate2 = v(xdut.x2.plate)
let q3 = v(xdut.x3.q)
let qb3 = v(xdut.x3.qb)
let plate3 = v(xdut.x3.plate)
let q4 = v(xdut.x4.q)
let qb4 = v(xdut.x4.qb)
let plate4 = v(xdut.x4.plate)
let q5 = v(xdut.x5.q)
let qb5 = v(xdut.x5.qb)
let plate5 = v(xdut.x5.plate)
let q6 = v(xdut.x6.q)
let qb6 = v(xdut.x6.qb)
let plate6 = v(xdut.x6.plate)
let q7 = v(xdut.x7.q)
let qb7 = v(xdut.x7.qb)
let plate7 = v(xdut.x7.plate)
let q8 = v(xdut.x8.q)
let qb8 = v(xdut.x8.qb)
let plate8 = v(xdut.x8.plate)
let q9 = v(xdut.x9.q)
let qb9 = v(xdut.x9.qb)
let plate9 = v(xdut.x9.plate)
let q10 = v(xdut.x10.q)
let qb10 = v(xdut.x10.qb)
let plate10 = v(xdut.x10.plate)
let q11 = v(xdut.x11.q)
let qb11 = v(xdut.x11.qb)
let plate11 = v(xdut.x11.plate)
let q12 = v(xdut.x12.q)
let qb12 = v(xdut.x12.qb)
let plate12 = v(xdut.x12.plate)
let q13 = v(xdut.x13.q)
let qb13 = v(xdut.x13.qb)
let plate13 = v(xdut.x13.plate)
let q14 = v(xdut.x14.q)
let qb14 = v(xdut.x14.qb)
let plate14 = v(xdut.x14.plate)
let q15 = v(xdut.x15.q)
let qb15 = v(xdut.x15.qb)
let plate15 = v(xdut.x15.plate)

* levels
* A failed meas keeps the old value, so every result starts out impossible.
let vdd_level = -1
meas tran vdd_level find v(vdd) at=1n > /dev/null
let vref_level = -1
meas tran vref_level find v(vref_source) at=1n > /dev/null
let half = vdd_level / 2

let write_worst = 0
let write_failed = 0
let plate_worst = 0
let plate_failed = 0
let write_errors = 0

foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * write time, first phase: every row flips
  * It runs from WL at half supply on the cell's pin to the crossing of q and qb,
  * which must fall inside the 20 ns pulse.
  let t_wl = -1
  let t_flip = -1
  meas tran t_wl when v(wl{$row})=$&half rise=1 > /dev/null
  meas tran t_flip when q{$row}=qb{$row} cross=1 > /dev/null
  if t_wl < 0 | t_flip < t_wl | t_flip > t_wl + 20n
    let write_failed = write_failed + 1
  else
    if t_flip - t_wl > write_worst
      let write_worst = t_flip - t_wl
    end
  end

  * write time, second phase: rows that held a zero flip again
  if pattern[$row] = 0
    let t_wl = -1
    let t_flip = -1
    meas tran t_wl when v(wl{$row})=$&half rise=2 > /dev/null
    meas tran t_flip when q{$row}=qb{$row} cross=2 > /dev/null
    if t_wl < 0 | t_flip < t_wl | t_flip > t_wl + 20n
      let write_failed = write_failed + 1
    else
      if t_flip - t_wl > write_worst
        let write_worst = t_flip - t_wl
      end
    end
  end

  * stored state after each phase, X toggles and COL kicks
  * A row counts once for every check where q is unread or on the wrong side.
  let q_first = -100
  meas tran q_first find q{$row} at=475n > /dev/null
  if q_first < -10
    let write_errors = write_errors + 1
  else
    if (q_first > half) <> pattern[$row]
      let write_errors = write_errors + 1
    end
  end
  let q_second = -100
  meas tran q_second find q{$row} at=935n > /dev/null
  if q_second < -10
    let write_errors = write_errors + 1
  else
    if q_second < half
      let write_errors = write_errors + 1
    end
  end

  * plate error 2 ns after X of the all-ones pattern
  let t_x = -1
  meas tran t_x when v(x{$row})=$&half rise=2 > /dev/null
  let v_plate = -100
  if t_x > 0
    let t_at = t_x + 2n
    meas tran v_plate find plate{$row} at=$&t_at > /dev/null
  end
  if v_plate < -10 | vref_level < 0
    let plate_failed = plate_failed + 1
  else
    let plate_error = (vref_level - v_plate) / vref_level
    if plate_error > plate_worst
      let plate_worst = plate_error
    end
  end

end

* figures
if plate_failed = 0
  echo "plate_err_lsb = $&plate_worst"
else
  echo "plate: $&plate_failed rows without a plate reading"
end
if write_failed = 0
  let write_ns = write_worst * 1e9
  echo "write_ns = $&write_ns"
else
  echo "plate: $&write_failed writes without a latch crossing inside the run"
end
if vdd_level > 0
  echo "write_errors = $&write_errors"
else
  echo "plate: supply level not read"
end
.endc

.end
