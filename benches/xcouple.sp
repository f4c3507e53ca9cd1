All sixteen X lines raised and dropped with every weight at 0: OUT moves only by coupling
.include ../cells/column.spice
.include sampler.inc
.param vdd=1.2 vref=0.6 vcm=0.85

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 25
VCM vcms 0 {vcm}
RCM vcms vcm 25
IB vdd ibias 10u
.nodeset v(ibias)=0.65

* controls through 200 Ohm with 0.2 ns edges; X rises 40 ns after the reset opens
VRST rsts 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
RRST rsts rst 200
VX xs 0 pwl(0 0 60n 0 60.2n {vdd} 160n {vdd} 160.2n 0)
RX xs x 200
VLOW lows 0 0
RLOW lows low 200

Xdut vdd 0 vref vcm ibias low low low low low low low low low low low low low low low low low
+ x x x x x x x x x x x x x x x x rst low out pad column
CPAD pad 0 5p

* next stage tracking throughout
VSMP smps 0 {vdd}
RSMP smps smp 200
Xnext vdd 0 out smp held sampler

.include weights_zeros.inc

.control
set num_threads=1
save v(out)
tran 0.1n 220n

* A failed meas keeps its old value, so each reading starts out impossible.
let before = -1
let risen = -1
let held = -1
let fallen = -1
meas tran before find v(out) at=59n
meas tran risen find v(out) at=105n
meas tran held find v(out) at=159n
meas tran fallen find v(out) at=205n
if before > 0 & risen > 0 & held > 0 & fallen > 0
  let x_rise_mv = 1000*(risen - before)
  let x_fall_mv = 1000*(fallen - held)
  let x_coupling_mv = abs(x_rise_mv)
  if abs(x_fall_mv) > x_coupling_mv
    let x_coupling_mv = abs(x_fall_mv)
  end
  echo "x_rise_mv = $&x_rise_mv"
  echo "x_fall_mv = $&x_fall_mv"
  echo "x_coupling_mv = $&x_coupling_mv"
else
  echo "xcouple: OUT was not read at every instant"
end
.endc
.end
