TEST raised and dropped in reset, PAD starting from 0 V and from VDD, OUT recovery and the open pad's current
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

* The sequencer raises TEST with RST high and leaves RST high once it has finished, so every
* edge here is taken in reset, with the reset loop closed around OUT.
VRST rsts 0 {vdd}
RRST rsts rst 200
VTEST tests 0 pwl(0 0 100n 0 100.2n {vdd} 500n {vdd} 500.2n 0 910n 0 910.2n {vdd} 1310n {vdd} 1310.2n 0)
RTEST tests test 200
VLOW lows 0 0
RLOW lows low 200

Xdut vdd 0 vref vcm ibias low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low rst test out pad_pin column

* Pad: 5 pF, and a tester pin driver of 1 kOhm that goes high-impedance around each TEST-high
* phase. It holds PAD at 0 V before the first rise, at VDD from 700 ns, and at 0 V from 1510 ns.
VSENSE pad pad_pin 0
CPAD pad 0 5p
VDRV drvs 0 pwl(0 0 690n 0 690.2n {vdd} 1500n {vdd} 1500.2n 0)
RDRV drvs drv 1k
VEN ens 0 pwl(0 {vdd} 90n {vdd} 90.2n 0 700n 0 700.2n {vdd} 900n {vdd} 900.2n 0 1510n 0 1510.2n {vdd})
SDRV drv pad ens 0 tester_pin
.model tester_pin sw vt={vdd/2} vh=0.1 ron=1 roff=1e12

VSMP smps 0 {vdd}
RSMP smps smp 200
Xnext vdd 0 out smp held sampler

.include weights_ones.inc

.control
set num_threads=1
save v(out) v(pad) v(vdd) i(vsense)
tran 0.1n 1710n
write test_edge.raw v(out) v(pad) v(vdd) i(vsense)

* Each edge: OUT's level 5 ns before it, then within the window the largest distance from that
* level and the last instant beyond 0.25 LSB (9.4 mV) of it. An edge still out of the band at
* the window's end reports the whole window.

let before = (time ge 94e-9) * (time le 95e-9)
let level = mean(v(out)*before)/mean(before)
let distance = abs(v(out) - level) * (time ge 100e-9) * (time le 500e-9)
let rise_vss_excursion_mv = 1000*maximum(distance)
let rise_vss_recovery_ns = 1e9*maximum(time*(distance gt 9.4e-3)) - 100
if rise_vss_recovery_ns < 0
  let rise_vss_recovery_ns = 0
end

let before = (time ge 494e-9) * (time le 495e-9)
let level = mean(v(out)*before)/mean(before)
let distance = abs(v(out) - level) * (time ge 500e-9) * (time le 700e-9)
let fall_vss_excursion_mv = 1000*maximum(distance)
let fall_vss_recovery_ns = 1e9*maximum(time*(distance gt 9.4e-3)) - 500
if fall_vss_recovery_ns < 0
  let fall_vss_recovery_ns = 0
end

let before = (time ge 904e-9) * (time le 905e-9)
let level = mean(v(out)*before)/mean(before)
let distance = abs(v(out) - level) * (time ge 910e-9) * (time le 1310e-9)
let rise_vdd_excursion_mv = 1000*maximum(distance)
let rise_vdd_recovery_ns = 1e9*maximum(time*(distance gt 9.4e-3)) - 910
if rise_vdd_recovery_ns < 0
  let rise_vdd_recovery_ns = 0
end

let before = (time ge 1304e-9) * (time le 1305e-9)
let level = mean(v(out)*before)/mean(before)
let distance = abs(v(out) - level) * (time ge 1310e-9) * (time le 1510e-9)
let fall_vdd_excursion_mv = 1000*maximum(distance)
let fall_vdd_recovery_ns = 1e9*maximum(time*(distance gt 9.4e-3)) - 1310
if fall_vdd_recovery_ns < 0
  let fall_vdd_recovery_ns = 0
end

* open pad's current, read 185 to 190 ns after the driver took PAD to the rail
let supply = maximum(v(vdd))
let at_vdd = (time ge 885e-9) * (time le 890e-9)
let at_vss = (time ge 1695e-9) * (time le 1700e-9)
let pad_vdd = mean(v(pad)*at_vdd)/mean(at_vdd)
let pad_vss = mean(v(pad)*at_vss)/mean(at_vss)
let leak_vdd_na = 1e9*abs(mean(i(vsense)*at_vdd)/mean(at_vdd))
let leak_vss_na = 1e9*abs(mean(i(vsense)*at_vss)/mean(at_vss))

if pad_vdd > 0.99*supply & pad_vss < 0.01
  let rise_recovery_ns = rise_vss_recovery_ns
  if rise_vdd_recovery_ns > rise_recovery_ns
    let rise_recovery_ns = rise_vdd_recovery_ns
  end
  let fall_recovery_ns = fall_vss_recovery_ns
  if fall_vdd_recovery_ns > fall_recovery_ns
    let fall_recovery_ns = fall_vdd_recovery_ns
  end
  let excursion_mv = rise_vss_excursion_mv
  foreach other rise_vdd_excursion_mv fall_vss_excursion_mv fall_vdd_excursion_mv
    if $other > excursion_mv
      let excursion_mv = $other
    end
  end
  let pad_leak_na = leak_vdd_na
  if leak_vss_na > pad_leak_na
    let pad_leak_na = leak_vss_na
  end
  echo "rise_vss_recovery_ns = $&rise_vss_recovery_ns"
  echo "rise_vdd_recovery_ns = $&rise_vdd_recovery_ns"
  echo "fall_vss_recovery_ns = $&fall_vss_recovery_ns"
  echo "fall_vdd_recovery_ns = $&fall_vdd_recovery_ns"
  echo "rise_vss_excursion_mv = $&rise_vss_excursion_mv"
  echo "rise_vdd_excursion_mv = $&rise_vdd_excursion_mv"
  echo "fall_vss_excursion_mv = $&fall_vss_excursion_mv"
  echo "fall_vdd_excursion_mv = $&fall_vdd_excursion_mv"
  echo "leak_vdd_na = $&leak_vdd_na"
  echo "leak_vss_na = $&leak_vss_na"
  echo "rise_recovery_ns = $&rise_recovery_ns"
  echo "fall_recovery_ns = $&fall_recovery_ns"
  echo "excursion_mv = $&excursion_mv"
  echo "pad_leak_na = $&pad_leak_na"
else
  echo "test_edge: PAD did not reach the rail before its current was read"
end
.endc
.end
