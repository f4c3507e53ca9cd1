* Two-stage Miller OTA with its bias and a switched compensation boost
.subckt ota VDD VSS INN INP OUT IBIAS BST BSTB

* input pair, 30 uA each at 3 uA/sq
* L = 1.5 um: the lv NMOS reaches only gm/gds of 19 near its knee, and longer L buys 0.5 dB
XM1 MIR INN TAIL VSS sg13_lv_nmos w=15u l=1.5u ng=2 as=2.85p ad=2.85p ps=15.76u pd=15.76u
XM2 N1 INP TAIL VSS sg13_lv_nmos w=15u l=1.5u ng=2 as=2.85p ad=2.85p ps=15.76u pd=15.76u
* two off dummies at each end of the pair's row, both sides on MIR
XMD1 MIR VSS MIR VSS sg13_lv_nmos w=30u l=1.5u ng=4 as=5.1p ad=5.7p ps=31.36u pd=31.52u

* mirror load at 0.15 uA/sq: low enough a Vsg to leave M1 50 mV of headroom at slow_hot,
* and L = 0.5 um keeps its pole near 1e9 rad/s
XM3 MIR MIR VDD VDD sg13_lv_pmos w=100u l=0.5u ng=10 as=19p ad=19p ps=103.8u pd=103.8u
XM4 N1 MIR VDD VDD sg13_lv_pmos w=100u l=0.5u ng=10 as=19p ad=19p ps=103.8u pd=103.8u
* off dummies at the ends of the mirror's row, both sides on MIR
XMD2 MIR VDD MIR VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* bias diode on the bench current, 10 uA at 1 uA/sq and L = 4 um like the tail and the sink
XM0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* tail, 6 units of the bias diode
XM5 TAIL IBIAS VSS VSS sg13_hv_nmos w=240u l=4u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* Second stage, 200 uA: the sink's current sets the falling slew of a 16-count step.
* M6 runs at 0.1 uA/sq, under the mirror's density: its lower Vsg lifts N1 and with it M2's
* Vds, and its lower vdsat keeps gm/gds near 80 with 0.23 V across it (OUT at 0.85 V, 1.08 V
* supply). The price is about 1 mV of systematic input offset.
XM6 OUT N1 VDD VDD sg13_lv_pmos w=1000u l=0.5u ng=100 as=193p ad=190p ps=1059u pd=1038u
* sink, 20 units; L = 4 um for gm/gds near 50 with 0.25 V across it
XM7 OUT SINK VSS VSS sg13_hv_nmos w=800u l=4u ng=80 as=155p ad=152p ps=851u pd=830.4u

* Sink gate behind 55 to 67 kOhm. Each 16-count edge pushes about 0.15 pC through M7's
* gate-drain overlap. On the diode's own node that kick took 130 ns to recover and pulled the
* tail with it, which left OUT 2.7 mV short at the sample. Behind RSINK the kick stays on
* M7's own 8.4 to 8.9 pF and decays with a time constant of about 0.5 us, and the diode node
* that feeds the tail hardly moves. No DC current flows in RSINK, but after power-up the sink
* needs about 3 us to settle within 1 mV.
XRSINK IBIAS SINK VSS rppd w=0.5u l=120u

* Supply-tied dummies at the ends of each hv row and each M6 row. LVS drops them as shorted,
* so they are listed for the record and carry no current.
XMDH0 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH3 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH4 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH5 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH6 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH7 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH8 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH9 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH10 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDH11 VSS VSS VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDP0 VDD VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDP1 VDD VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDP2 VDD VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMDP3 VDD VDD VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Miller capacitor, 0.55 pF, bottom plate towards OUT through the nulling resistor
XCC N1 NZ cap_cmim w=19.1u l=19.1u
* About 1 kOhm, three times 1/gm2: the zero moves into the left half-plane near the second
* pole, which buys the margin that a smaller Cc loses. On the extracted charge amplifier the
* 16-count step settles in 20.0 to 24.2 ns, against 26.5 ns at slow_hot with 0.65 pF alone.
XRZ NZ OUT VSS rppd w=2u l=7.4u

* Boost capacitor, 1.2 pF, switched on OUT's side. Open, its plate CBX floats near OUT's
* reset level and moves only with N1, so it stays well inside the rails at every count and
* no switch junction comes near forward bias.
XCB N1 CBX cap_cmim w=28.2u l=28.2u
XMBN OUT BST CBX VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMBP OUT BSTB CBX VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
.ends ota
