# SUSURRO-COLUMN

SUSURRO-COLUMN is one column of a charge-domain compute-in-memory array on IHP SG13G2. Each of
its sixteen rows stores a 1-bit weight. When a row's weight and its activation X are both 1,
the row drives the bottom plate of its 5 × 5 um cap_cmim unit from ground to VREF = 0.6 V. The
top plates share the column line COL, which is the inverting input of a charge amplifier with a
16-unit feedback capacitor. OUT therefore resets to 0.85 V and falls by 37.5 mV (1 LSB) for
every active product, to 0.25 V at a count of 16. The gain is a ratio of like capacitor units on
a virtual ground, so it depends on matching and loop gain, not on switch sizes or the supply.

The datasheet, `doc/datasheet.rst`, explains the design, its ports, conditions and timing, and
holds every row of the specification at each corner with its curves.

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
                                                 drawn: ota (with its bias diode),
                                                 feedback_array, reset_switch,
                                                 boost_timing and the assembly
```

## Results

The charge amplifier is drawn and extracted; the weight cells, the write driver and the test mux
are simulated from their schematics. Every figure below comes from `signoff run` on
`signoff/column.toml` and `signoff/charge_amp.toml`, as `.ci/run` ran them on a clean clone of
commit 9324547 on 2026-12-25, at the four corners typical (tt, 1.20 V, 27 °C), slow_hot (ss,
1.08 V, 85 °C, wcs passives), slow_cold (ss, 1.08 V, 0 °C, wcs passives) and fast_cold (ff, 1.32
V, 0 °C, bcs passives). Both configurations read SIGNOFF PASS. The worst corner is named; the
datasheet gives every corner. "Extracted" means the charge amplifier's extracted netlist with
the array and mux as schematics.

| Row | Limit | Worst | Corner | From | Status |
|---|---|---|---|---|---|
| Whole column works, typical corner (errors) | 0 | 0 | typical | extracted | met |
| Whole column works, every corner (errors) | 0 | 0 | all | extracted | met |
| Test mode through the sequencer and pad (miscoded samples) | 0 | 0 | all | extracted | met |
| INL after endpoint fit, counts 0 to 16, worse of two orders | ≤ 0.25 LSB | 0.014 LSB | slow_hot | extracted | met |
| OTA open-loop DC gain, OUT 0.25 to 0.85 V | ≥ 60 dB | 61.2 dB | slow_hot | extracted OTA | met |
| Loop phase margin, compute mode, 0.5 pF | ≥ 60° | 67.5° | fast_cold | extracted leaves | met |
| Loop phase margin, test mode, 5 pF pad through the mux | ≥ 45° | 73.8° | fast_cold | extracted leaves | met |
| Settling to 0.25 LSB after a 16-count step | ≤ 40 ns | 26.5 ns | slow_hot | extracted | met |
| Output offset at count 0, mean ± 3σ of 30 samples | within ±37.5 mV | −5.7 mV | fast_cold | extracted | met |
| Supply current | ≤ 300 uA | 272 uA | typical | extracted | met |
| Output noise, estimate (stretch) | < 500 uV | 375 uV | slow_hot | extracted leaves | met |
| Settling within 25 ns (stretch) | ≤ 25 ns | 26.5 ns | slow_hot | extracted | missed |
| Model against transistors, every count | ≤ 3 mV | 1.06 mV | slow_hot | model against extracted | met |
| Sequencer self-checking bench (failures) | 0 | 0 | | RTL and model | met |
| Sequencer outputs unknown after reset (bits) | 0 | 0 | | RTL | met |
| Sequencer setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 5.67 ns | slow | routed | met |
| Sequencer hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.111 ns | fast | routed | met |
| Sequencer routing violations | 0 | 0 | | routed | met |

The project's own rows:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Loop phase margin during reset, with the boost | ≥ 45° | 60.2° | fast_cold |
| Vds − vdsat of M1, M2, M5, M6 (OUT at 0.85 V) and M7 (OUT at 0.25 V) | ≥ 50 mV | 56.6 mV (M1) | slow_hot |
| OUT at the sample against OUT 1 us later | ≤ 0.02 LSB | 0.009 LSB | slow_hot |
| Change of a count's level with the count before it | ≤ 0.03 LSB | 0.014 LSB | slow_hot |
| Open boost plate inside the rails through a count-16 cycle | ≥ 100 mV | 187 mV | slow_hot |
| Pad current with the mux open | ≤ 1 nA | 0.84 nA | fast_cold |
| Test mux on-resistance | 1 to 3 kOhm | 1.17 to 2.32 kOhm | fast_cold, slow_cold |
| Reset switch on-resistance | ≤ 2 kOhm | 1.64 kOhm | slow_cold |
| Boost opens after the reset switch | 2 to 5 ns | 2.5 to 4.6 ns | fast_cold, slow_cold |
| Plate error 2 ns after X | ≤ 0.01 LSB | 0.0034 LSB | slow_cold |
| Weight written within the word-line pulse | ≤ 20 ns | 0.13 ns | slow_cold |
| LU.b and the wide-metal spacings, measured on the drawn GDS | 0 | 0 | |

The mux, plate and write rows come from the schematics of the mux and the array, the others from
the extracted charge amplifier or its extracted leaves. The headroom rows read the OTA's node
voltages and take vdsat from kit devices that the gain bench places at the same terminal
voltages. The noise figure is an estimate, because ngspice has no periodic noise analysis: two
`.noise` runs give the sample frozen at reset release and the amplifier's own noise in compute
mode.

On the extracted core the step is 36.66 to 36.81 mV a count (the model bench's g0 at the four
corners), about 2 % under 37.5 mV. The drawn feedback array carries about 13 fF of wiring
between COL and OUT beside its 16 units, which adds to Cf. At count 16 that costs about 0.3 LSB of
the function rows' 0.5 LSB.

The tester reads PAD 320 ns after X through the mux, with the boost closed. `make levels`
holds its 17 levels against the column bench's samples from the same run:

| Corner | Count 0 | Count 16 | Largest |
|---|---|---|---|
| typical | +0.0239 LSB | +0.0335 LSB | +0.0335 LSB |
| slow_hot | +0.0205 LSB | +0.0538 LSB | +0.0538 LSB |
| slow_cold | +0.0213 LSB | +0.0317 LSB | +0.0317 LSB |
| fast_cold | +0.0258 LSB | +0.0360 LSB | +0.0360 LSB |

At slow_hot the tester reads up to 0.0538 LSB above the compute-mode sample at count 16, so
the tester's levels stand for the compute-mode transfer only to about 2 mV.

The same benches, and the whole column, were run once at the crossings of the corner ranges (ff
at 85 °C and 1.08 V, ss at 0 °C with bcs passives, ff at 1.32 V and 0 °C with wcs passives) by
`make crossings`. Every bench ran to its end there, with the history figure at 0.007 to 0.015
LSB, INL at 0.014 LSB and settling at 25.2 ns at most. One figure falls outside a row that the
four corners hold: at ff, 85 °C and 1.08 V the open mux passes 27 nA between PAD and OUT,
against the 1 nA row, as subthreshold current of its minimum-length gate devices. That current
flows into OUT, whose closed-loop output impedance is about 20 Ω (estimated from ro and the loop
gain, not simulated), so it moves the sample by under 1 uV; it is not the forward-biased
junction that the row was written against. The record is `doc/crossings.txt`.

## The charge amplifier

The OTA is a two-stage Miller amplifier: an lv NMOS input pair with an lv PMOS mirror load,
then a common-source lv PMOS stage with Cc = 0.65 pF from its gate to OUT. The tail and the
sink are hv NMOS devices at L = 4 um, mirrored from a 10 uA bench current into a bias diode
inside the OTA, at 6 and 20 units. The sink's gate sits behind a 61 kOhm rppd on its own
8.4 to 8.9 pF. Each 16-count edge pushes about 0.15 pC through the sink's gate-drain overlap,
and on the shared bias node that kick took 130 ns to recover and pulled the tail with it.
COL drives the pair device on the mirror's diode side, because that input inverts through the
mirror and M6.

Its stability is set for three loops. In compute mode the feedback factor is about 0.45, with
the column's 613 fF on COL, and OUT carries 0.5 pF. In test mode the 5 pF pad hangs behind the
mux, which pulls the second pole down. During reset the reset switch closes the loop with a
feedback factor of 1. One Cc cannot serve all three, so a transmission gate puts a 1.2 pF
Cc_boost beside Cc whenever TEST or RST is high. The switch sits on OUT's side of Cc_boost, so
the open plate floats near OUT's reset level and no switch junction comes near forward bias.
In test mode the crossover then falls more than twofold, below the test-mode second pole. The
boost opens 2 to 5 ns after the reset switch, through an rppd and MIM delay, so any ringing
settles inside the loop before COL is isolated.

The lv NMOS reaches a gm/gds of only 18 to 19 near its knee, so the first stage gives about
24 dB at slow_hot. The second stage makes up the rest: M6 runs at 0.1 uA/sq, which lifts the
first stage's output node and keeps M6's gm/gds near 80 with only 0.23 V across it when OUT is
at 0.85 V and the supply at 1.08 V.

## Layout

![charge_amp](doc/charge_amp_layout.png)

The drawn core is one Magic script, `layout/charge_amp.tcl`, which draws the four leaves from
the kit's device generators and places them in `charge_amp`. `make layout` writes their GDS to
`build/gds/` and adds the EXTBlock that Magic leaves out of the rppd bodies; `make picture`
redraws the picture above.

| Cell | Size | Area |
|---|---|---|
| ota | 172.0 × 80.1 um | 13 777 um² |
| feedback_array | 43.2 × 43.2 um | 1 866 um² |
| boost_timing | 16.6 × 11.8 um | 196 um² |
| reset_switch | 3.5 × 7.4 um | 26 um² |
| charge_amp | 232.6 × 80.1 um | 18 631 um² |

The input pair is one row of dummy A B B A dummy with shared tail strips, in a closed substrate
ring. The mirror is interdigitated with a dummy at each end. The bias diode, the tail and the
sink share four hv rows of like 10/4 um fingers, the diode and the tail in the middle of one
row. COL runs 11 um between the OTA, the reset switch and the array, then along the array's
own through line, and no digital line runs beside or across it; the largest coupling from a
digital net to COL is 0.03 fF (the reset switch's gate). The array holds 6 × 6 units, 16 of
them Cf and 20 shorted dummies.

### The column array

The array is drawn too, one script per block: `layout/weight_cell.tcl`, `layout/write_driver.tcl`
and `layout/column_array.tcl`. `signoff/column_array.toml` holds their DRC and LVS and one row on
the extracted array alone, the plate error 2 ns after X (at most 0.01 LSB). The column
configuration lists the array with its layout, so its benches now run on the array's flat
extraction; the results above predate that and were not rerun.

| Cell | Size | Area |
|---|---|---|
| weight_cell | 10.4 × 7.4 um row pitch (its strap reaches 1.2 um into the next row) | 77 um² a row |
| write_driver | 10.4 × 6.0 um | 62 um² |
| column_array | 10.4 × 146.8 um | 1 527 um² |

A weight cell holds its Cu at its lower left, drawn by the same `unit` procedure as the feedback
array's units. The latch is one four-gate NMOS row (BL, q, VSS, qb, BLB) under its two pull-ups,
and the NAND2 sits beside it with its gates running from NMOS to PMOS, all under the Cu. The
plate PMOS stands right of the Cu in its own VREF well, because the two wells need 1.8 um of
p-well between them (NW.b1), and the plate NMOS sits in that gap under the plate contact. Each
well is at least 2.3 um each way, because Magic reads a narrower well back from GDS as a pnpMPA,
and under 2.99 um one way, so that the kit's deck derives no buried layer under it. BL and BLB run down the
column on Metal2, VDD, VSS and VREF on Metal3, and X and WL enter each row from the left edge
on Metal3, all under the Metal5 plates. A VSS strip on Metal4 lies under every gap between plates
where COL's strap crosses it.

Row 0 is at the foot, next to the charge amplifier, and the write driver at the top. The dummy
units are drawn without a strap and tied to VSS through TopVia1 on a Metal5 patch and their own
plate contact. The upper one stands 3.3 um above row 15's plate, so that row 15's strap keeps
TopMetal1 spacing to it, with a VSS shield under that gap. COL leaves row 0's top plate to the
east, passes the lower dummy on that side over a Metal4 VSS patch, and turns back along the
array's foot, where its port sits at the unit column's centre (x = 3.1 um, TopMetal1, 2.28 to
3.92 um wide at y = 0).

| Coupling to COL on the extraction | Budget | Extracted |
|---|---|---|
| any X line | 0.05 fF | 0.0011 fF |
| any WL line | 0.05 fF | none extracted |
| BL | 0.05 fF | 0.0059 fF |
| BLB | 0.05 fF | 0.0127 fF |
| COL wiring to ground | 60 fF | 13.8 fF to the supplies, 9.2 fF more to the 16 plates beside the units |

`tests/faults/array_strap_short.patch` draws the weight cell's strap 5.3 um long, short of the next
row's top plate; LVS of column_array catches it.

The benches that preload the latches (`weights_*.inc`, the column deck and the network bench)
name them as in the array's flat extraction, where Xarray's x0/q becomes x0_q, because the
sign-off tool maps schematic names only below a deck's own instance. They hold only the low side
at 0 V. Those benches therefore need the extracted array and no longer run with `--schematic`.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32) | analog supply and ground |
| VREF | analog in | 0.6 V | bottom-plate high level |
| VCM | analog in | 0.85 V | non-inverting input and reset level |
| IBIAS | analog in | 10 uA | bench current sunk into the bias diode in the OTA |
| X[15:0] | digital in | 1.2 V CMOS | activations |
| WL[15:0], DIN | digital in | 1.2 V CMOS | weight write enables and write data |
| RST | digital in | 1 = reset | closes the reset switch across Cf and the boost |
| TEST | digital in | 1 = test | closes the mux to PAD and the boost |
| OUT | analog out | 0.25 to 0.85 V | 0.85 V − n × 37.5 mV, drives 0.5 pF |
| PAD | analog out | same | test copy of OUT through the mux |

| Time in a compute cycle | Event |
|---|---|
| 0 ns | RST falls; the reset switch opens, then the boost (2 to 5 ns later) |
| 5 ns | the next stage starts to track OUT |
| 10 ns | X rises |
| 55 ns | the next stage samples OUT, 45 ns after X |
| 60 ns | X falls, and OUT returns near VCM |
| 80 ns | RST rises; the reset switch and the boost close |
| 100 ns | the next cycle |

The next stage must not reconnect its sampling capacitor during reset. Its held charge then
lands while the reset loop is still settling, and the residue reads as a memory of the last
count, up to 0.19 LSB at slow_hot when it tracked from 80 ns. Weights are written with RST high
and X low, by setting DIN and pulsing WL[i] for 20 ns. IBIAS must be applied at least 3 us
before the first count, because the sink's gate filter settles with a time constant of about
0.5 us. In test mode the sequencer in `rtl/` writes all ones and steps the count from 0 to 16,
strobing a tester sample at PAD 32 clocks after X rises and one clock before X drops.

## The model and the sequencer

`rtl/column_model.sv` is a real-number SystemVerilog model with the column's ports. OUT settles
with one time constant τ towards VCM + Vos − n · g0 · T0/(1 + T0) after each edge of X, and
towards VCM + Vos in reset; PAD follows OUT in test mode. The model bench (`benches/model.py`)
takes the four parameters at each corner from block runs: g0 from the capacitor network alone
(`benches/network.sp`), Vos from the offset bench without mismatch, T0 from the OTA gain bench
and the network's capacitances, and τ from the compute loop's crossover and phase margin. It
then runs the model in Icarus against a transistor ramp of counts 0 to 16 (`benches/ramp.sp`)
and prints the largest difference where the next stage starts to open. The parameters and the
agreement at each corner are in the datasheet.

`rtl/sequencer.sv` runs the column in test mode. `benches/sequencer_bench.sv` checks it against
the model (write phase, count order, strobe placement and each strobed PAD level), with the
model's typical parameters from `tests/cases/column_typical.params` (written by `make params`);
`benches/sequencer_reset.sv` fills its registers with unknowns and random patterns and counts
unknown outputs after reset. `flow/sequencer.sh` takes it through the platform's stock
OpenROAD flow at 100 MHz with the slow and fast Liberty corners and a 5 % derate, and times the
routed block at both corners; one run takes about 1.5 minutes.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and only its
verdict counts: the last line of `signoff run` must read SIGNOFF PASS for the design to be
signed off. It also needs ngspice 45 with XSPICE, Icarus Verilog 13, Magic 8.3, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys and KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt` (ngspice raw files are read
with spicelib, the layout rules are measured with KLayout's module, and the datasheet's curves
are drawn with matplotlib).

    make layout     # the drawn charge amplifier, GDS in build/gds
    make column     # the whole column at typical: the 17-count transfer and its INL
    make flow       # the sequencer through OpenROAD, in build/flow
    make test       # pytest, then signoff run on each configuration, then make levels

`make datasheet RUN=build/signoff RUN_NAME="..."` redraws the datasheet's curves and results
table from the last sign-off run of both configurations, and `make params` rewrites the
sequencer bench's parameter file from the same run. `make crossings` runs each block's
shortest bench and the whole column at the corner crossings and rewrites `doc/crossings.txt`.
`.ci/run` installs what CI needs and calls `make test`. The clean-clone run above took 15
minutes on 8 cores.

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project, which is then rebuilt with
`make layout` where it touches a drawn cell; the named check must fail. In the run above each
was caught.

| Fault | Patch | Caught by |
|---|---|---|
| BST and BSTB crossed between the boost timing and the OTA | `tests/faults/boost_lines_crossed.patch` | settling row, 78.8 ns at slow_hot |
| OTA inputs swapped in the pair | `tests/faults/ota_inputs_swapped.patch` | compute margin row, no unity-gain crossing |
| Miller capacitor at half its area | `tests/faults/miller_half.patch` | compute margin row, 57.4° at fast_cold |
| Strobe one clock late in the sequencer | `tests/faults/strobe_late.patch` | sequencer bench, 32 failures |
| COL wire 0.4 um short of the feedback array | `tests/faults/col_wire_short.patch` | LVS of charge_amp |

The halved Miller capacitor also moves a printed parameter of the model: the model bench on the
patched copy (`signoff sim signoff/column.toml model --corner typical`, run once outside CI on
2026-12-25) gave a settling constant of 5.91 ns against 5.21 ns on the clean design, since the
crossover rises and the margin falls. Its other three parameters stayed within 0.2 %.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `feedback_array.spice` is written by `feedback_array.py` |
| `layout/` | the Magic script of the drawn core, the EXTBlock step and the LU.b and wide-metal rule measurement |
| `benches/` | ngspice decks, one per figure, the model bench and the sequencer's benches; `column.sp`, `ramp.sp` and the `weights_*.inc` preloads are written by their scripts |
| `rtl/` | the test sequencer and the real-number column model, SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `measure/` | INL, settling, tester-sample, level-comparison and model-parameter measurements from ngspice output |
| `tests/` | pytest cases, with inputs written by the project in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, their locked limits and the list of open items |
| `tools/` | the crossings run, the layout picture and the datasheet's curves and results table |
| `doc/` | the datasheet with its curves, the design review, the design failures, the crossings record and the layout picture |

## Open items

`signoff/pending` lists what is not met, and CI prints it. The stretch settling row (25 ns) is
missed at slow_hot, 26.5 ns on the extracted core; three attempts are recorded in Design
failures, section Stretch settling not reached. It gates nothing.
