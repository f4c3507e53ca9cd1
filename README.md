# SUSURRO-COLUMN

SUSURRO-COLUMN is one column of a charge-domain compute-in-memory array on IHP SG13G2. Each of
its sixteen rows stores a 1-bit weight. When a row's weight and its activation X are both 1,
the row drives the bottom plate of its 5 × 5 um cap_cmim unit from ground to VREF = 0.6 V. The
top plates share the column line COL, which is the inverting input of a charge amplifier with a
16-unit feedback capacitor. OUT therefore resets to 0.85 V and falls by 37.5 mV (1 LSB) for
every active product, to 0.25 V at a count of 16. The gain is a ratio of like capacitor units on
a virtual ground, so it depends on matching and loop gain, not on switch sizes or the supply.

```
  X[15:0] WL[15:0] DIN         VREF                VCM  IBIAS  RST  TEST
     |       |      |            |                  |     |     |     |
  +--v-------v------v------------v--+   COL   +-----v-----v-----v-----v----+  OUT
  | column_array                     |-------->| charge_amp                 |--+-----> next stage (0.5 pF)
  |  write_driver: DIN -> BL, BLB    |         |  ota: pair, mirror, M6, M7 |  |
  |  16 x weight_cell:               |         |       Cc, Cc_boost         |  |  +----------+
  |   6T latch, NAND2(Q,X),          |         |  feedback_array: 16 Cu     |  +->| test_mux |--> PAD (5 pF)
  |   VREF/GND plate driver, Cu      |         |  reset_switch, boost timing|     +----------+
  +----------------------------------+         +----------------------------+         ^ TEST
                                                 bias: hv NMOS diode on IBIAS -> NB
```

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), from
`signoff run signoff/column.toml` as `.ci/run` ran it on a clean clone on 2026-12-25, at the
four corners typical (tt, 1.20 V,
27 °C), slow_hot (ss, 1.08 V, 85 °C, wcs passives), slow_cold (ss, 1.08 V, 0 °C, wcs passives)
and fast_cold (ff, 1.32 V, 0 °C, bcs passives). The worst corner is named.

| Row | Limit | Worst | Corner | From | Status |
|---|---|---|---|---|---|
| Whole column works, typical corner (errors) | 0 | 0 | typical | schematic | met |
| Whole column works, every corner (errors) | 0 | 0 | all | schematic | met |
| Test mode through the sequencer and pad (miscoded samples) | 0 | 0 | all | schematic | met |
| INL after endpoint fit, counts 0 to 16 | ≤ 0.25 LSB | 0.009 LSB | slow_hot | schematic | met |
| OTA open-loop DC gain, OUT 0.25 to 0.85 V | ≥ 60 dB | 61.2 dB | slow_hot | schematic | met |
| Loop phase margin, compute mode, 0.5 pF | ≥ 60° | 66.8° | fast_cold | schematic | met |
| Loop phase margin, test mode, 5 pF pad through the mux | ≥ 45° | 73.6° | fast_cold | schematic | met |
| Settling to 0.25 LSB after a 16-count step | ≤ 40 ns | 25.7 ns | slow_hot | schematic | met |
| Output offset at count 0, mean ± 3σ of 30 samples | within ±37.5 mV | −6.5 mV | fast_cold | schematic | met |
| Supply current | ≤ 300 uA | 273 uA | typical | schematic | met |
| Output noise, estimate (stretch) | < 500 uV | 383 uV | slow_hot | schematic | met |
| Settling within 25 ns (stretch) | ≤ 25 ns | 25.7 ns | slow_hot | schematic | missed |
| Model against transistors | ≤ 3 mV | | |  | not built |
| Sequencer bench, reset test, setup and hold slack, routing | | | |  | not built |
| Loop phase margin during reset, with the boost (own row) | ≥ 45° | 59.9° | fast_cold | schematic | met |

The project's own rows also hold the OTA's headroom (Vds − vdsat of at least 50 mV for M1,
M2, M5 and M6 with OUT at 0.85 V and for M7 with OUT at 0.25 V; the least is 56.6 mV, M1 at
slow_hot), the plate settling (0.003 LSB at slow_cold against 0.01 LSB), the weight write
(0.13 ns against 20 ns), the test mux's on-resistance (1.17 to 2.49 kOhm against 1 to 3 kOhm),
the reset switch's on-resistance (1.64 kOhm at slow_cold against 2 kOhm) and the delay from the
reset switch opening to the boost opening (2.4 to 4.4 ns against 2 to 5 ns).
The noise figure is an estimate, because ngspice has no periodic noise analysis: two `.noise`
runs give the sample frozen at reset release and the amplifier's own noise in compute mode.

The same benches were run once at the crossings of the corner ranges (ff at 85 °C and 1.08 V,
ss at 0 °C with bcs passives, ff at 1.32 V and 0 °C with wcs passives) by `make crossings`.
Every row held there; the record is `doc/crossings.txt`. Without the boost the reset loop has
only 36 to 41° of margin at those crossings, against 62 to 68° with it.

## The charge amplifier

The OTA is a two-stage Miller amplifier: an lv NMOS input pair with an lv PMOS mirror load,
then a common-source lv PMOS stage with Cc = 0.65 pF from its gate to OUT. The tail and the
sink are hv NMOS devices at L = 4 um, mirrored from a 10 uA bench current at 6 and 20 units.
COL drives the pair device on the mirror's diode side, because that input inverts through the
mirror and M6.

Its stability is set for three loops. In compute mode the feedback factor is about 0.45, with
the column's 613 fF on COL, and OUT carries 0.5 pF. In test mode the 5 pF pad hangs behind the
mux, which pulls the second pole down. During reset the reset switch closes the loop with a
feedback factor of 1. One Cc cannot serve all three, so a transmission gate puts a 1.2 pF
Cc_boost beside Cc whenever TEST or RST is high. In test mode the crossover then falls more
than twofold, below the test-mode second pole, while the bias, DC gain and offset stay those of
compute mode, so a tester reading at PAD measures the compute-mode transfer. The boost opens
2 to 5 ns after the reset switch, through an rppd and MIM delay, so any ringing settles inside
the loop before COL is isolated, and the switch's charge lands on nodes that the loop restores.

The lv NMOS reaches a gm/gds of only 18 to 19 near its knee, so the first stage gives about
24 dB at slow_hot. The second stage makes up the rest: M6 runs at 0.1 uA/sq, which lifts the
first stage's output node and keeps M6's gm/gds near 80 with only 0.23 V across it when OUT is
at 0.85 V and the supply at 1.08 V.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32) | analog supply and ground |
| VREF | analog in | 0.6 V | bottom-plate high level |
| VCM | analog in | 0.85 V | non-inverting input and reset level |
| IBIAS | analog in | 10 uA | bench current sunk into the bias diode |
| X[15:0] | digital in | 1.2 V CMOS | activations |
| WL[15:0], DIN | digital in | 1.2 V CMOS | weight write enables and write data |
| RST | digital in | 1 = reset | closes the reset switch across Cf and the boost |
| TEST | digital in | 1 = test | closes the mux to PAD and the boost |
| OUT | analog out | 0.25 to 0.85 V | 0.85 V − n × 37.5 mV, drives 0.5 pF |
| PAD | analog out | same | test copy of OUT through the mux |

A compute cycle is 100 ns. RST falls at 0 ns, X rises at 10 ns, the next stage samples OUT at
55 ns, X falls at 60 ns and RST rises at 70 ns. Weights are written with RST high and X low, by
setting DIN and pulsing WL[i] for 20 ns. In test mode the sequencer in `rtl/` writes all ones
and steps the count from 0 to 16, strobing a tester sample at PAD one clock before X drops.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and only its
verdict counts: the last line of `signoff run` must read SIGNOFF PASS for the design to be
signed off. It also needs ngspice 45 with XSPICE, Icarus Verilog 13, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt` (ngspice raw files are
read with spicelib).

    make column     # the whole column at typical: the 17-count transfer and its INL
    make test       # pytest on the measurement code, then signoff run on each configuration

`make crossings` runs each block's shortest bench at the corner crossings and rewrites
`doc/crossings.txt`. `.ci/run` installs what CI needs and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `feedback_array.spice` is written by `feedback_array.py` |
| `benches/` | ngspice decks, one per figure; `column.sp` and the `weights_*.inc` preloads are written by their scripts |
| `rtl/` | the test sequencer, SystemVerilog |
| `measure/` | INL, settling and tester-sample measurements from ngspice raw files |
| `tests/` | pytest cases for `measure/`, with synthetic inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | the design review, the design failures and the crossings record |

## Open items

`signoff/pending` lists what is not built or not met, and CI prints it. The real-number model,
the sequencer's self-checking bench, reset test and OpenROAD flow are not built yet, and their
rows are open. The charge amplifier is not drawn yet, so every figure above is from the
schematic; its layout, its extracted netlist's rows and its DRC and LVS come next. The stretch
settling row is missed by 0.7 ns at slow_hot.
