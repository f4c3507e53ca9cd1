Output offset at count 0 after a reset, with the reset switch's injection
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

* reset released at 20 ns; no row active
VRST rsts 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
RRST rsts rst 200
VLOW lows 0 0
RLOW lows low 200

Xdut vdd 0 vref vcm ibias low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low rst low out pad column
CPAD pad 0 5p

VSMP smps 0 {vdd}
RSMP smps smp 200
Xnext vdd 0 out smp held sampler

.include weights_zeros.inc

.control
set num_threads=1
save v(out) v(vcms)
tran 0.1n 80n
* the next stage samples 55 ns after the release
meas tran out_sampled find v(out) at=75n
meas tran reference find v(vcms) at=75n
let offset_mv = 1000*(out_sampled - reference)
print offset_mv
.endc
.end
