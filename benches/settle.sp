Settling of the whole column after 0-to-16 and 16-to-0 steps, each against its settled level
.include ../cells/column.spice
.include sampler.inc
.param vdd=1.2 vref=0.6 vcm=0.85

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 25
VCM vcms 0 {vcm}
RCM vcms vcm 25
IB vdd ibias 10u
* Newton start for the bias node: one mismatch sample's operating point put it at 92 V, with
* the sink's resistor beyond its model's range
.nodeset v(ibias)=0.65

* controls through 200 Ohm with 0.2 ns edges
VRST rsts 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
RRST rsts rst 200
VX xs 0 pwl(0 0 30n 0 30.2n {vdd} 1080n {vdd} 1080.2n 0)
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

.include weights_ones.inc

.control
set num_threads=1
save v(out) v(x) v(vdd) v(xdut.xamp_xota_cbx)
tran 0.1n 1400n
let x0 = v(x)
write settle.raw v(out) x0

* open boost plate through the count-16 step and back
let plate_low = -1
let plate_high = 10
let supply = -1
meas tran plate_low min v(xdut.xamp_xota_cbx) from=25n to=1400n
meas tran plate_high max v(xdut.xamp_xota_cbx) from=25n to=1400n
meas tran supply find v(vdd) at=25n
if supply > 0 & plate_low > -1 & plate_high < 10
  let boost_plate_margin_mv = 1000*(supply - plate_high)
  if plate_low < supply - plate_high
    let boost_plate_margin_mv = 1000*plate_low
  end
  print boost_plate_margin_mv
else
  echo "settle: the open boost plate was not read"
end
.endc
.end
