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
  |  16 x weight_cell:               |         |       Cc + RZ, Cc_boost    |  |  +----------+
  |   6T latch, NAND2(Q,X),          |         |  feedback_array: 16 Cu     |  +->| test_mux |--> PAD (5 pF)
  |   VREF/GND plate driver, Cu      |         |  reset_switch, boost timing|     +----------+
  +----------------------------------+         +----------------------------+         ^ TEST
                      every block drawn and extracted; the top assembly is `column`
```

## Results

Every block is drawn, and every row below was taken on extractions: the benches that place the
column run on the flat extraction of the top assembly, and the gain and loop benches, which break
the loop at the OTA's output, on the extracted leaves with the joining wires' loads measured on
the assemblies. The extraction is capacitance only. Antennas and metal density are outside the
sign-off tool's checks; the project runs the kit's antenna deck itself (row antenna), and density
is not run. The figures come from `.ci/run` on a clean clone of commit 267be32 on 2026-12-25, which ran
`signoff run` on every configuration, at the four corners typical (tt, 1.20 V, 27 °C),
slow_hot (ss, 1.08 V, 85 °C, wcs passives), slow_cold (ss, 1.08 V, 0 °C, wcs passives) and
fast_cold (ff, 1.32 V, 0 °C, bcs passives). The status column gives the sign-off tool's own word
for each row, and the datasheet gives every corner.

`signoff/charge_amp.toml`, `signoff/column_array.toml`, `signoff/test_mux.toml` and
`signoff/column_top.toml` read SIGNOFF PASS. `signoff/column.toml` reads SIGNOFF OPEN, with one
row missed and listed in `signoff/pending`: the model row, inside the settling. The commits
after 267be32 change documents, the open-items list, the crossings record, the sequencer bench's
parameter file (written by `make params` from that run), one pytest expectation, a plot
title and the antenna bench's netlist reading, which now shares the rule script's; `.ci/run` on
a clean clone of 2d77ca5 gave the same verdicts and the same figures in 22 minutes.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Whole column works, typical corner (errors) | 0 | 0 | typical | met |
| Whole column works, every corner (errors) | 0 | 0 | all | met |
| Test mode through the sequencer and pad (miscoded samples) | 0 | 0 | all | met |
| INL after endpoint fit, counts 0 to 16, worse of two orders | ≤ 0.25 LSB | 0.0071 LSB | slow_cold | met |
| OTA open-loop DC gain, OUT 0.25 to 0.85 V | ≥ 60 dB | 61.2 dB | slow_hot | met |
| Loop phase margin, compute mode, 0.5 pF | ≥ 60° | 67.0° | fast_cold | met |
| Loop phase margin, test mode, 5 pF pad through the mux | ≥ 45° | 73.5° | fast_cold | met |
| Settling to 0.25 LSB after a 16-count step | ≤ 40 ns | 24.0 ns | typical | met |
| Output offset at count 0, mean ± 3σ of 30 samples | within ±37.5 mV | −6.2 mV | fast_cold | met |
| Supply current | ≤ 300 uA | 272 uA | typical | met |
| Output noise, estimate (stretch) | < 500 uV | 392 uV | slow_hot | met (stretch) |
| Settling within 25 ns (stretch) | ≤ 25 ns | 24.0 ns | typical | met (stretch) |
| Model against transistors, every count, 45 and 15 ns after X | ≤ 3 mV | 47.2 mV | slow_hot | missed |
| Sequencer self-checking bench (failures) | 0 | 0 | | met |
| Sequencer outputs unknown after reset (bits) | 0 | 0 | | met |
| Sequencer setup slack, slow and fast corners, 5 % derate | ≥ 0 ns | 5.67 ns | | met |
| Sequencer hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 0.111 ns | | met |
| Sequencer routing violations | 0 | 0 | | met |

The project's own rows:

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Step per count, endpoint line of counts 0 to 16 | 37.31 to 37.69 mV | 37.41 to 37.45 mV | slow_cold, fast_cold | met |
| Change of OUT when all 16 X lines move, every weight 0 | ≤ 2 mV | 0.042 mV | fast_cold | met |
| Loop phase margin during reset, with the boost | ≥ 45° | 60.7° | fast_cold | met |
| Vds − vdsat of M1, M2, M5, M6 (OUT at 0.85 V) and M7 (OUT at 0.25 V) | ≥ 50 mV | 56.6 mV (M1) | slow_hot | met |
| OUT at the sample against OUT 1 us later | ≤ 0.02 LSB | 0.0061 LSB | slow_cold | met |
| Change of a count's level with the count before it | ≤ 0.03 LSB | 0.0072 LSB | slow_hot | met |
| Open boost plate inside the rails through a count-16 cycle | ≥ 100 mV | 183 mV | slow_hot | met |
| Model's PAD against the tester's PAD at each strobe | ≤ 3 mV | 0.50 mV | slow_hot | met |
| OUT back within 0.25 LSB after TEST rises, PAD from 0 V or VDD | ≤ 80 ns | 37.7 ns | slow_hot | met |
| OUT back within 0.25 LSB after TEST drops | ≤ 20 ns | 0 ns | all | met |
| Pad current with the mux open, in the mux bench and after a TEST edge | ≤ 1 nA | 0.81 nA | fast_cold | met |
| Test mux on-resistance, on the column and on the drawn mux alone | 1 to 3 kOhm | 1.17 to 2.32 kOhm | fast_cold, slow_cold | met |
| Reset switch on-resistance | ≤ 2 kOhm | 1.64 kOhm | slow_cold | met |
| Boost opens after the reset switch | 2 to 5 ns | 2.6 to 4.7 ns | fast_cold, slow_cold | met |
| Plate error 2 ns after X, on the column and on the drawn array alone | ≤ 0.01 LSB | 0.0033 LSB | slow_cold | met |
| Weight written within the word-line pulse | ≤ 20 ns | 0.15 ns | slow_cold | met |
| Antenna markers of the kit's deck, every drawn cell | 0 | 0 | | met |
| LU.b and the wide-metal spacings, drawn charge amplifier and whole column | 0 | 0 | | met |

The headroom rows read the OTA's node voltages and take vdsat from kit devices that the gain
bench places at the same terminal voltages. The noise figure is an estimate, because ngspice
has no periodic noise analysis: two `.noise` runs give the sample frozen at reset release and
the amplifier's own noise in compute mode.

The step per count is 37.41 to 37.45 mV on the whole extracted column (row step, the endpoint
line of the column bench), 0.2 % under VREF/16. Each unit, in the array and in Cf alike, carries
about 0.57 fF of its own fringe beside the kit's model, since both are drawn by one procedure.
What lies between COL and OUT outside the 16 feedback units is 0.88 fF, half of it the reset
switch's own strips; finite loop gain takes the rest of the 0.2 %.

The tester reads PAD 320 ns after X through the mux, with the boost closed. `make levels` holds
its 17 levels against the column bench's samples from the same run and fails beyond 0.05 LSB:

| Corner | Largest, at count 16 |
|---|---|
| typical | +0.0367 LSB |
| slow_hot | +0.0410 LSB |
| slow_cold | +0.0314 LSB |
| fast_cold | +0.0454 LSB |

The same benches and the whole column were run once at the crossings of the corner ranges (ff at
85 °C and 1.08 V, ss at 0 °C with bcs passives, ff at 1.32 V and 0 °C with wcs passives) by `make
crossings`, on commit 267be32 with every block extracted; the record is `doc/crossings.txt`.
Every bench ran to its end there, with no functional error, the compute margin at 68.1° or
more, the reset margin at 60.4° or more, the step at 37.40 to 37.45 mV and the history figure at
0.007 LSB at most. Two figures fall outside rows that the four corners hold. At ff, 85 °C and
1.08 V the settling takes 25.4 ns, past the 25 ns stretch row, and the open mux passes 26.8 nA
between PAD and OUT, against the 1 nA row, as subthreshold current of its minimum-length gate
devices (Open items).

## The charge amplifier

The OTA is a two-stage Miller amplifier: an lv NMOS input pair with an lv PMOS mirror load,
then a common-source lv PMOS stage with Cc = 0.55 pF from its gate towards OUT, in series with
RZ, an rppd of about 1 kOhm. The tail and the sink are hv NMOS devices at L = 4 um, mirrored
from a 10 uA bench current into a bias diode inside the OTA, at 6 and 20 units. The sink's gate
sits behind a 61 kOhm rppd on its own 8.4 to 8.9 pF. Each 16-count edge pushes about 0.15 pC
through the sink's gate-drain overlap, and on the shared bias node that kick took 130 ns to
recover and pulled the tail with it. COL drives the pair device on the mirror's diode side,
because that input inverts through the mirror and M6.

Its stability is set for three loops. In compute mode the feedback factor is about 0.45, with
the array's 16 units on COL, and OUT carries 0.5 pF. In test mode the 5 pF pad hangs behind the
mux, which pulls the second pole down. During reset the reset switch closes the loop with a
feedback factor of 1. One Cc cannot serve all three, so a transmission gate puts a 1.2 pF
Cc_boost beside Cc whenever TEST or RST is high. The switch sits on OUT's side of Cc_boost, so
the open plate floats near OUT's reset level and no switch junction comes near forward bias.
In test mode the crossover then falls more than twofold, below the test-mode second pole. The
boost opens 2 to 5 ns after the reset switch, through an rppd and MIM delay, so any ringing
settles inside the loop before COL is isolated.

RZ is about three times 1/gm2, so the zero of Cc moves into the left half-plane near the second
pole. That buys back the margin that a smaller Cc would lose, and with Cc at 0.55 pF instead of
0.65 pF the 16-count step settles within the 25 ns stretch row at every corner. The trial is in
`doc/failures.rst`, section Stretch settling not reached.

The lv NMOS reaches a gm/gds of only 18 to 19 near its knee, so the first stage gives about
24 dB at slow_hot. The second stage makes up the rest: M6 runs at 0.1 uA/sq, which lifts the
first stage's output node and keeps M6's gm/gds near 80 with only 0.23 V across it when OUT is
at 0.85 V and the supply at 1.08 V.

## Layout

![column](doc/column_layout.png)

Every block is one short Magic script under `layout/` that sources `layout/draw.tcl`, the one
file of drawing helpers (a placement procedure, a via stack, the capacitor unit, tap and pin).
`layout/build.tcl` draws the cells of `LAYOUT_CELLS` in the Makefile, leaves first, and writes
each to `build/gds/`; `make layout` runs it and adds the EXTBlock that Magic leaves out of the
rppd bodies, and `make picture` redraws the picture above.

| Cell | Size | Area |
|---|---|---|
| weight_cell | 10.4 × 7.4 um row pitch | 89 um² with its strap |
| write_driver | 10.4 × 6.0 um | 62 um² |
| column_array | 10.4 × 146.8 um | 1 527 um² |
| test_mux | 14.8 × 16.5 um | 244 um² |
| ota | 172.0 × 80.1 um | 13 777 um² |
| feedback_array | 53.2 × 38.3 um | 2 039 um² |
| boost_timing | 18.6 × 11.8 um | 219 um² |
| reset_switch | 3.5 × 7.4 um | 26 um² |
| charge_amp | 242.6 × 80.1 um | 19 432 um² |
| column | 259.9 × 229.8 um | 59 725 um² (bounding box) |

The array stands on the feedback array, so COL drops from the foot of the array's unit column
straight onto the feedback array's COL bar on TopMetal1. The test mux faces OUT's port across a
1 um gap, and TEST runs under the charge amplifier on Metal3 to it. Each drawn block has its own
configuration of kind analog (`charge_amp`, `column_array`, `test_mux`, and `column_top` for the
top assembly) that holds its DRC, LVS and its own rows.

Every Cu and every feedback unit is drawn by the procedure `unit`: a 5 × 5 um cap_cmim, a
TopMetal1 strap north from its top plate to the next unit, and its bottom-plate contact, a
Metal4 to Metal5 via in the plate's east margin. The feedback array's 16 units stand in four
columns of four, at the array's 7.4 um row pitch but 9.4 um apart sideways, which keeps each top
plate's fringe to its side neighbours' bottom plates small, with a row of dummies below and a
column at each side. Their top plates join only north, onto a TopMetal1 bar along the array's top edge where COL lands by one via stack,
and their bottom plates join only on Metal4 underneath, so no strap of one plate runs over the
other's. The weight cell holds its latch and NAND2 under its Cu and the plate PMOS beside it in
its own VREF well, because the two wells need 1.8 um of p-well between them. The array's units
stand 10 to 130 um above Cf's. The kit's mismatch model has no gradients, so that distance moves
no simulated figure, but on silicon a gradient along the column would scale the step and bow
the upward ramp; no figure here covers it.

The input pair is one row of dummy dummy A B B A dummy dummy with shared tail strips, in a
closed substrate ring, and both inputs leave from the top contacts on Metal2. The mirror is
interdigitated with a dummy at each end. The bias diode, the tail and the sink share four hv rows
of like 10/4 um fingers, the diode and the tail in the middle of one row; OUT crosses that row
only over M7's fingers and on Metal4 over a VSS shield. The boost delay's RC node, which carries
its cap's TopMetal1 plate to two minimum gates, has a 1 × 0.5 um gate on VSS beside them for the
antenna ratio.

| Coupling on the extraction of the whole column | Budget | Extracted |
|---|---|---|
| COL to any X line | 0.05 fF | 0.0011 fF |
| COL to any WL line | 0.05 fF | none extracted |
| COL to BL, BLB | 0.05 fF | 0.006 fF, 0.013 fF |
| COL to ground, all wiring | 60 fF | 52 fF |
| COL to OUT outside the 16 feedback units | 1 fF | 0.88 fF |
| OUT to IBIAS, to TAIL | 1 fF each | 0.71 fF, 0.17 fF |

OUT to SINK reads 60 fF, nearly all of it M7's drain strips beside its own gate fingers. That is
the device's own coupling, which the sink's gate filter is there to absorb.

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
| OUT | analog out | 0.25 to 0.85 V | 0.85 V − n × (37.41 to 37.45 mV), drives 0.5 pF |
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

`rtl/column_model.sv` is a real-number SystemVerilog model with the column's ports. Its step per
count is Cu/Cf times the VREF at its input, and its loop gain follows OUT's level, read from the
gain bench at 0.25, 0.55 and 0.85 V. Each mode (compute, test, reset) has a two-pole loop built
from its loop bench's crossover and margin. At X's edge OUT takes the kick through Cf that the
plates give, then falls no faster than the settle bench's slope, a limit that builds up over the
edge's first nanosecond or so as the settle edge shows, and PAD follows OUT through the mux's
R_on into the 5 pF pad. The model bench (`benches/model.py`) takes every parameter at each corner
from block runs (the capacitor network, the gain, loop, offset, settle and mux benches), refuses
a loop log with a failure, no margin or a missing level, and runs the model in Icarus against a
transistor ramp of counts 0 to 16 (`benches/ramp.sp`). It compares every count 45 ns after X and
15 ns after X, and the model's PAD with the tester bench's PAD at each strobe. At 45 ns and at the
strobes the model agrees within a fraction of a millivolt; 15 ns after X, with OUT still falling
through a 0.6 V step, it misses the 3 mV row (Open items).

`rtl/sequencer.sv` runs the column in test mode. `benches/sequencer_bench.sv` checks it against
the model: the write phase, the count order, the strobe placement, each strobed PAD level, and
the column's timing (the reset length, X rising and falling at least a clock inside the RST-low
window, word lines only while RST is high and X low, DIN held through each pulse), with the
model's typical parameters from `tests/cases/column_typical.params` (written by `make params`).
`benches/sequencer_reset.sv` fills its registers with unknowns and random patterns and counts
unknown outputs after reset. `flow/sequencer.sh` takes it through the platform's stock OpenROAD
flow at 100 MHz with the slow and fast Liberty corners and a 5 % derate, and times the routed
block at both corners; one run takes about 1.5 minutes.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and only its
verdict counts: the last line of `signoff run` must read SIGNOFF PASS for the design to be
signed off. It also needs ngspice 45 with XSPICE, Icarus Verilog 13, Magic 8.3, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Yosys and KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3.11 with the packages in `requirements.txt` (ngspice raw files are read
with spicelib, the layout rules and antenna reports with KLayout's module, and the datasheet's
curves are drawn with matplotlib).

    make layout     # every drawn cell, GDS in build/gds
    make column     # the whole column at typical: the 17-count transfer and its INL
    make flow       # the sequencer through OpenROAD, in build/flow
    make test       # pytest, then signoff run on each configuration, then make levels

`make datasheet RUN=build/signoff RUN_NAME="..."` redraws the datasheet's curves and results
tables from the last sign-off run of every configuration, and `make params` rewrites the
sequencer bench's parameter file from the same run. `make crossings` runs each block's
shortest bench and the whole column at the corner crossings and rewrites `doc/crossings.txt`.
`.ci/run` installs what CI needs and calls `make test`. The clean-clone run above took 22
minutes on 8 cores.

## Planted faults

Each is a patch that `signoff run` applies to a copy of the project, which is then rebuilt with
`make layout` where it touches a drawn cell; the named check must fail. In the run above each fault that ran was caught.

| Fault | Patch | Caught by |
|---|---|---|
| BST and BSTB crossed between the boost timing and the OTA | `tests/faults/boost_lines_crossed.patch` | settling row |
| OTA inputs swapped in the pair | `tests/faults/ota_inputs_swapped.patch` | compute margin row |
| Miller capacitor at half its area | `tests/faults/miller_half.patch` | compute margin row |
| Strobe one clock late in the sequencer | `tests/faults/strobe_late.patch` | sequencer bench |
| Reset held one clock between counts | `tests/faults/reset_short.patch` | sequencer bench |
| COL wire drawn to the feedback array's edge, not its drop | `tests/faults/col_wire_short.patch` | LVS of charge_amp |
| Weight cell's COL strap short of the next row | `tests/faults/array_strap_short.patch` | LVS of column_array |
| The crossed boost lines, aimed at the model row | `tests/faults/boost_lines_crossed.patch` | runs with `--release` only (Open items) |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `feedback_array.spice` is written by `feedback_array.py` |
| `layout/` | one Magic script a block, the drawing helpers they source, the build script, the EXTBlock step, the antenna bench and the LU.b and wide-metal rule measurement |
| `benches/` | ngspice decks, one per figure, the model bench and the sequencer's benches; `column.sp`, `ramp.sp` and the `weights_*.inc` preloads are written by their scripts |
| `rtl/` | the test sequencer and the real-number column model, SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `measure/` | INL, settling, tester-sample, level-comparison and model-parameter measurements from ngspice output |
| `tests/` | pytest cases, with inputs written by the project in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the five sign-off configurations, their locked limits and the list of open items |
| `tools/` | the crossings run, the layout picture and the datasheet's curves and results tables |
| `doc/` | the datasheet with its curves, the design review, the design failures, the crossings record and the layout pictures |

## Open items

`signoff/pending` lists what is not met, and CI prints it. The model row is missed inside the
settling: 15 ns after X the model is 5.2 to 47.2 mV from the transistors (typical to slow_hot),
against 3 mV, while at 45 ns it agrees within 0.18 mV; the attempts are in Design failures,
section Model misses inside the settling. While that row is missed, the planted fault aimed at
it runs with `--release` only. The open mux's 26.8 nA at the crossing ff, 85 °C, 1.08 V stays
listed with its reason. The 25.4 ns settling at the same crossing is past the stretch row only,
which gates nothing at the corners either.
