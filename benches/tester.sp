SUSURRO-COLUMN tester bench in test mode with the sequencer in Icarus

.include ../cells/column.spice
.include sampler.inc

.param vdd=1.2 vref=0.6 vcm=0.85

* Supplies and references
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vref vref_source 0 {vref}
Rref vref_source VREF 25
Vcm vcm_source 0 {vcm}
Rcm vcm_source VCM 25
Ibias VDD IBIAS 10u
* Newton start for the bias node: one mismatch sample's operating point put it at 92 V, with
* the sink's resistor beyond its model's range
.nodeset v(ibias)=0.65

* Clock and reset
* d_cosim starts with every output at 0, so the first clock edge comes at 0.1 ns
* to load the sequencer's reset state right away.
Vclock clock_level 0 PULSE(0 {vdd} 0 0.2n 0.2n 4.8n 10n)
Vreset reset_level 0 PWL(0 0 14.9n 0 15.1n {vdd})

* Both thresholds sit at mid-supply so that an edge never passes through the
* unknown state, which Icarus would count as a second clock edge.
aclock [clock_level reset_level] [clock_bit reset_bit] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Sequencer
* Vector ports map most significant bit first.
asequencer [clock_bit reset_bit]
+ [test_bit rst_bit din_bit
+ wl15_bit wl14_bit wl13_bit wl12_bit wl11_bit wl10_bit wl9_bit wl8_bit wl7_bit wl6_bit wl5_bit wl4_bit wl3_bit wl2_bit wl1_bit wl0_bit
+ x15_bit x14_bit x13_bit x12_bit x11_bit x10_bit x9_bit x8_bit x7_bit x6_bit x5_bit x4_bit x3_bit x2_bit x1_bit x0_bit
+ strobe_bit done_bit] sequencer_logic
.model sequencer_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p)

* Pin drivers
adrive [test_bit rst_bit din_bit
+ wl15_bit wl14_bit wl13_bit wl12_bit wl11_bit wl10_bit wl9_bit wl8_bit wl7_bit wl6_bit wl5_bit wl4_bit wl3_bit wl2_bit wl1_bit wl0_bit
+ x15_bit x14_bit x13_bit x12_bit x11_bit x10_bit x9_bit x8_bit x7_bit x6_bit x5_bit x4_bit x3_bit x2_bit x1_bit x0_bit
+ strobe_bit done_bit]
+ [test_drive rst_drive din_drive
+ wl15_drive wl14_drive wl13_drive wl12_drive wl11_drive wl10_drive wl9_drive wl8_drive wl7_drive wl6_drive wl5_drive wl4_drive wl3_drive wl2_drive wl1_drive wl0_drive
+ x15_drive x14_drive x13_drive x12_drive x11_drive x10_drive x9_drive x8_drive x7_drive x6_drive x5_drive x4_drive x3_drive x2_drive x1_drive x0_drive
+ strobe done] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n)

Rtest test_drive TEST 200
Rrst rst_drive RST 200
Rdin din_drive DIN 200
Rwl0 wl0_drive WL0 200
Rwl1 wl1_drive WL1 200
Rwl2 wl2_drive WL2 200
Rwl3 wl3_drive WL3 200
Rwl4 wl4_drive WL4 200
Rwl5 wl5_drive WL5 200
Rwl6 wl6_drive WL6 200
Rwl7 wl7_drive WL7 200
Rwl8 wl8_drive WL8 200
Rwl9 wl9_drive WL9 200
Rwl10 wl10_drive WL10 200
Rwl11 wl11_drive WL11 200
Rwl12 wl12_drive WL12 200
Rwl13 wl13_drive WL13 200
Rwl14 wl14_drive WL14 200
Rwl15 wl15_drive WL15 200
Rx0 x0_drive X0 200
Rx1 x1_drive X1 200
Rx2 x2_drive X2 200
Rx3 x3_drive X3 200
Rx4 x4_drive X4 200
Rx5 x5_drive X5 200
Rx6 x6_drive X6 200
Rx7 x7_drive X7 200
Rx8 x8_drive X8 200
Rx9 x9_drive X9 200
Rx10 x10_drive X10 200
Rx11 x11_drive X11 200
Rx12 x12_drive X12 200
Rx13 x13_drive X13 200
Rx14 x14_drive X14 200
Rx15 x15_drive X15 200

* Column
Xdut VDD VSS VREF VCM IBIAS DIN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12 X13 X14 X15
+ RST TEST OUT PAD column

* Loads: the next stage, tracking, and the pad with its ESD and probe
Vsample sample_level 0 {vdd}
Rsample sample_level SMP 200
Xnext VDD VSS OUT SMP HELD sampler
Cpad PAD VSS 5p

* d_cosim holds RST and TEST low through the operating point, which leaves COL and the
* boost capacitor's switched plate with no DC path.
.ic v(xdut.col)={vcm} v(xdut.xamp_xota_cbx)={vdd-0.45}
.include weights_zeros.inc

.option noinit

.control
set num_threads=1
save v(pad) v(strobe)
tran 1n 7.85u 0 1n
write tester.raw v(pad) v(strobe)
rusage time
.endc

.end
