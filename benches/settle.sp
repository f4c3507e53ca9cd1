Settling of the whole column after 0-to-16 and 16-to-0 steps
.include ../cells/column.spice
.include sampler.inc
.param vdd=1.2 vref=0.6 vcm=0.85

VDD vdd 0 {vdd}
VREF vrefs 0 {vref}
RREF vrefs vref 25
VCM vcms 0 {vcm}
RCM vcms vcm 25
IB vdd ibias 10u

* controls through 200 Ohm with 0.2 ns edges
VRST rsts 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
RRST rsts rst 200
VX xs 0 pwl(0 0 30n 0 30.2n {vdd} 180n {vdd} 180.2n 0)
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
save v(out) v(x)
tran 0.1n 330n
let x0 = v(x)
write settle.raw v(out) x0
.endc
.end
