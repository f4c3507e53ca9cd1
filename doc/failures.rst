Design failures
===============

Each failure met while the column was designed, with its cause and its fix. Figures are from
schematic simulations.

OTA gain short at the slow corners
----------------------------------
With the first sizes from the architecture's budgets (pair 10/1 um, mirror and M6 at 0.2 uA/sq and L = 0.5 um, sink
and tail at L = 2 um) the gain bench gave 56.6 dB at slow_hot and 57.8 dB at slow_cold with
OUT at 0.85 V, and 58.4 dB at slow_hot with OUT at 0.25 V. The first stage gave only 23 dB,
because M2 sits 60 to 70 mV above its vdsat and the lv NMOS then has gm/gds of 18. The
second stage gave 33.6 dB at OUT = 0.85 V, where M6 has 0.23 V across it and gm/gds of 56,
and 35.3 dB at OUT = 0.25 V, where M7 has gm/gds of 44. Longer pairs, up to L = 2 um, moved
the first stage by less than 1 dB.

Fix: M6 at 0.075 uA/sq (1000/0.5 um). Its lower Vsg lifts N1 and gives M2 more Vds, and its
lower vdsat raises its gm/gds to 80 at OUT = 0.85 V. M7, M5 and the bias diode went to
L = 4 um so that they still mirror exactly, and the pair to 15/1.5 um. The gain was then
62.5 dB at slow_hot. M6's larger gate cost about 1 degree of compute margin, since its gm
rose with it.

M1 headroom after the pair grew longer
--------------------------------------
At L = 1.5 um the pair's Vgs is about 30 mV lower than at 1 um, so the tail rose and M1 had
39 mV above its vdsat at slow_hot, under the 50 mV rule. Fix: the mirror went from 0.2 to
0.15 uA/sq (100/0.5 um), which lowers Vsg3 and gives M1 56 mV. The compute margin at
fast_cold fell from 65.4 to 64.4 degrees.

Loop and gain benches lost their operating point
------------------------------------------------
With an unbounded servo of gain 10 on COL, Newton failed at slow_cold and ngspice fell back
to a transient operating point that left OUT at the rail. The 10 mV check caught it. A gain
bench with three OTAs on one bias line failed the same way, and once the AC analysis found a
different operating point from the op before it, so one level read -52 dB. Fix: one OTA a
run with alterparam, a servo bounded by tanh to 0.2 V, and a 1 TOhm rshunt in those
small-signal benches only.

Gate leakage of the input pair on COL
-------------------------------------
The loop benches' 1 GOhm DC path left OUT 4.4 mV off its target at typical, because about
40 pA of gate current flows out of COL into the 15/1.5 um pair. Fix: 100 MOhm. The same
current drifts OUT by about 3 mV between reset release and the sample; it is part of the
measured offset.

Tester bench operating point
----------------------------
d_cosim holds every output at 0 through the operating point, so RST is low and COL has no
DC path; ngspice fell back to a transient operating point. Fix: ``.ic`` on COL at VCM in the
tester bench.

Plate error at slow_cold
------------------------
With an 8 um plate PMOS and 0.6 um NAND devices the plate was 0.0108 LSB from VREF 2 ns
after X at slow_cold, over the 0.01 LSB budget. VREF sagged about 11 mV through its 25 Ohm
source during a 16-count edge. Fix: a 12 um PMOS in 4 fingers with its well on VREF, and
1 um NAND devices: 0.0030 LSB.

Test mux range
--------------
A 1/2 um transmission gate with its PMOS well on VDD ran from 0.83 kOhm at fast_cold to
54 kOhm at mid-rail at slow_cold, against the 1 to 3 kOhm budget. A single 32 um PMOS finger
was worse than 16 um. Fix: a 4.5-square rppd in series carries most of R_on, the gate is
12/24 um in fingers of 6 um or less, and the PMOS well is tied to the resistor side of the
gate so it has no body effect. R_on is 1.17 to 2.49 kOhm over the corners and crossings.

Slow falling step after M6 grew
-------------------------------
With M6 at 1000/0.5 um and the sink at 150 uA, the 0-to-16 step settled in 35.2 ns at
slow_hot (30.3 ns at typical), against 26 ns before. OUT fell at only 40 V/us: the sink
discharges OUT, M6's drain and the series Cf and column, and the larger M6 lowered the
crossover to 18 MHz. Fix: the sink carries 200 uA (20 units of the diode), so M6 runs at
0.1 uA/sq. Settling is 25.7 ns at slow_hot, the compute margin at fast_cold rose from 64.4 to
66.8 degrees, the gain at slow_hot fell from 62.5 to 61.2 dB, and the supply current at
typical rose from 222 to 272 uA.

INL at slow_cold from the next stage's switch
---------------------------------------------
The first column bench read the next stage's held capacitor 1 ns after its switch opened, and
gave 0.115 LSB of INL at slow_cold, with counts 8 and 9 about 4.5 mV high. The 2/4 um
transmission gate of that next stage is near threshold at mid-rail at ss, 0 C, 1.08 V, so
the held capacitor had not followed OUT within 45 ns. Fix: the bench reads OUT itself at the
instant the switch opens, which is what the column delivers, and the next stage's gate went
to 4/8 um in 2 um fingers. INL is 0.009 LSB at every corner.

Offset sample stopped at slow_cold
----------------------------------
One of 120 offset runs stopped with "timestep too small" on VREF 5.5 ns into the reset, as
the weight latches fell out of their metastable operating point. Fix: the benches that do
not write the weights preload every latch with ``.ic``.

Boost opened late at the slow corners
-------------------------------------
A review of the first landing measured the boost timing for the first time. Its rhigh and
75 fF delay opened the boost 4.5 ns after the reset switch at typical, 5.8 ns at slow_hot and
7.1 ns at slow_cold, against the 2 to 5 ns budget. rhigh's sheet resistance is 25 % high at
its wcs corner and rises 2300 ppm/K towards the cold end. Fix: a 0.5/40 um rppd, which moves
10 % at its corners, on a 150 fF MIM cap. The delay is 2.4 to 4.4 ns over the four corners
and 3.2 to 3.4 ns at the crossings. The switches bench now holds it as a row.

Slow tail on the sink's bias line
---------------------------------
M7's gate shared the bias diode's node, and each 16-count edge pushed about 0.15 pC into it
through M7's gate-drain overlap. The node moved by about 10 mV and took 130 ns to recover,
dragging the tail current with it. At slow_hot OUT at the sample was 2.7 mV short of its
value 1 us later, and the step per count read 37.99 mV in compute mode against 37.53 mV in
test mode. The settle bench missed it, because it took OUT 150 ns after X as final. Fix:
M7's gate sits behind a 61 kOhm rppd (0.5/120 um) and its own 12 pF, so the kick stays off
the diode's node, and the settle bench holds X for 1 us and prints the tail. The tail is
0.005 LSB at slow_hot.

Memory of the last count
------------------------
The column bench stepped the count upward only, so a count was always read after one of
its neighbours. Read in a scrambled order, with 0 after 16, count 0 read 7 mV low after a
16 at slow_hot (0.19 LSB, with the sink filter above in place). The reset loop was still
settling when RST fell: RST rose 10 ns after X, while OUT was still slewing back, and the
next stage dumped its held 0.3 pC onto OUT 10 ns later. With the next stage reconnecting at
70 or 90 ns instead of 80 ns, count 0 after a 16 read 2.7 or 11 mV low. Fix: RST rises
at 80 ns, when OUT is back within 25 mV, and the next stage tracks from 5 ns, when the
compute loop is closed and its charge leaves no trace on COL. The largest change of a
count's level with its history is 0.005 to 0.012 LSB.

Test mux well forward-biased in compute mode
--------------------------------------------
With TEST low the mux PMOS's well sat on the mux's middle node, which follows OUT down to
0.17 V after a 16-count edge, while the idle pad stayed near 0.85 V. The pad-side junction
was forward-biased by up to 0.66 V at slow_hot, and a pad held at VDD read count 16 6.8 mV
high. The well-to-substrate junction was not in the netlist. Fix: in compute mode the well
is switched to VDD, in test mode to the middle node, and its junction to the substrate is a
diode in the netlist. The gate PMOS went to L = 0.18 um, because at 0.13 um its
subthreshold current from a pad at 0 V was 2 nA at fast_cold. The pad current with the mux
open is 0.84 nA at most.

Open boost plate below ground
-----------------------------
With the boost switch on N1's side, the open plate followed OUT down from N1's reset level
and reached -31 mV at slow_cold. The switch's NMOS then conducted about 40 nA out of N1.
Fix: the switch sits on OUT's side, so the open plate stays near OUT's reset level and moves
only with N1. It stays 188 mV inside the rails at slow_hot through a count-16 cycle.

Loop margin unwrapped past 180 degrees
--------------------------------------
The loop benches folded the margin with the phase at 10 kHz. A linear stand-in with an extra
inversion gave a margin of 240 degrees and passed, so an OTA with its inputs swapped would
have passed the compute-margin row. Fix: the phase is folded at 1 kHz, and each loop bench
fails when the margin lies outside -180 to 180 degrees or the low-frequency phase is more
than 90 degrees from that of negative feedback.

Stretch settling not reached
----------------------------
The stretch row asks for 25 ns at every corner. With Cc = 0.65 pF the schematic settles in
27.4 ns at slow_hot, on the falling edge, while the other corners take 21 to 23 ns. Three
attempts were run on the schematic's settle decks, each at all four corners unless noted:

- Sink at 220 and 240 uA (M7 of 22 and 24 units), slow_hot only: 28.0 and 28.5 ns. The edge is
  not slew-limited, and the wider sink only loads OUT.
- Cc = 0.58 pF: 24.2 ns at slow_hot, but the rising edge now rings out of the band, 25.3 ns at
  typical and 26.1 ns at slow_cold. The compute margin fell from 67.7 to 66.0 degrees at
  fast_cold.
- Cc = 0.61 pF: 25.8 ns at slow_hot, 24.5 ns at typical, 23.5 ns at fast_cold, 21.0 ns at
  slow_cold.

The settling time jumps wherever the ringing crosses the 0.25 LSB band, so Cc alone cannot
bring every corner under 25 ns. A nulling resistor in series with Cc would buy the margin
that a smaller Cc loses, at the cost of a new device and another look at the three loops.
Cc stayed at 0.65 pF and the row stayed missed through the first drawn core.

A fourth attempt put an rppd in series with Cc before the OTA was redrawn. It was run on the
schematic (``signoff sim --schematic``) at the four corners with the settle, loop_compute,
loop_test and loop_reset benches, and the column bench at typical for the supply row:

============================  ============  ============  ============  ============
Figure, worst corner          0.65 pF, none 0.65 pF, 0.6k 0.5 pF, 1 kOhm 0.45 pF, 1k
============================  ============  ============  ============  ============
Settling (ns)                 27.0 sh       28.6 sh       24.4 sc       28.4 sh
Compute margin (deg)          67.7 fc       69.4 fc       66.0 fc       not run
Test margin (deg)             73.8 fc       not run       73.3 fc       72.9 fc
Reset margin (deg)            60.7 fc       not run       60.1 fc       59.5 fc
Settle tail (LSB)             0.0059 sh     0.0005 fc     0.0065 sh     0.0124 sh
Supply, typical (uA)          272.2         not run       272.2         not run
============================  ============  ============  ============  ============

(sh slow_hot, sc slow_cold, fc fast_cold; the 0.6 kOhm run covered slow_hot and fast_cold
only.) About 1 kOhm, three times 1/gm2, moves the zero into the left half-plane near the
second pole, so Cc can drop to 0.5 pF and the crossover rises without losing margin. The
falling edge at slow_hot went from 27.0 to 22.2 ns, and the worst edge is now the rising one at
slow_cold, 24.4 ns. At 0.45 pF the rising edge rings out of the band again. The resistor
carries no DC current, and the supply row read 272.2 uA with and without it. The schematic's loop_compute bench
at slow_hot found a false operating point at OUT = 0.25 V (OUT at 1.08 V) with and without
the resistor, so that corner's margin is from the 0.55 and 0.85 V levels there; the drawn
leaves do not show it.

Drawn and extracted, the 0.5 pF version settled more slowly than its schematic: 27.0 ns at
slow_hot, now on the rising edge, with the array and the mux still schematics. The same
extraction with Cc at 0.55 pF and the same resistor read 24.2 ns (slow_hot), 23.8 (typical),
20.0 (slow_cold) and 22.7 ns (fast_cold), with margins of 67.4 degrees (compute), 73.7
(test) and 60.2 (reset), each worst at fast_cold.

Fix: Cc = 0.55 pF with RZ, an rppd of 2 by 7.4 um (about 1 kOhm), drawn beside Cc.

Offset sample lost its operating point after extraction
-------------------------------------------------------
The first sign-off run on the extracted charge amplifier lost one of 120 offset samples (fast_cold,
sample 7): the transient stopped at its first step. Newton had settled on an operating point
with the bias node at 92 V and the sink's gate far beyond the rppd model's range, which the
model only warned about. Fix: the benches that place the column start Newton with the bias node
at 0.65 V (``.nodeset``), and the sample then reads -4.8 mV like its neighbours.

A second GDS write dropped an rppd's pSD
----------------------------------------
The layout script writes every leaf and then the assembly in one Magic session. Written a second
time, an rppd lost its pSD layer without a warning, so the assembly's GDS held both of its
resistors without pSD. A short Magic script that writes one boost timing twice shows it (3 pSD
shapes in the rppd cell, then none). Fix: before each write the script moves each resistor's
paint out and back by 1 um, after which the pSD is written. Each leaf inside the assembly's GDS
matches the leaf's own GDS shape for shape.

Unit charge read 1 % high by the meter
--------------------------------------
The model bench first took the unit's charge and the feedback charge with ``meas tran integ``
on the current of the source that holds COL. At typical it read 23.24 fC for one unit, and
sixteen units switched at once gave 370.2 fC, 0.4 % short of sixteen times that. With the time
step forced to 10 ps the single unit read 23.03 fC, so the trapezoidal sum over ngspice's coarse
points was the error, not the circuit. Fix: a current-controlled source copies COL's current
into 1 fF, which the simulator integrates with its own method. The unit then reads 22.98 fC at
the default and the fine step alike, and sixteen units read exactly sixteen times one.

Model against the next stage's feedthrough
------------------------------------------
With the parameters from the block runs, the model stood 0.85 mV above the transistor ramp at
count 0 and 1.62 mV above at count 16 (typical), although the offset bench and the ramp gave the
same OUT to 0.01 mV up to 55 ns after release. The ramp read OUT at the 50 % point of the next
stage's falling control, where the transmission gate's own gate charge has already pulled OUT
down by 0.83 mV at count 0 and 1.14 mV at count 16. That kick comes from the next stage's
switching, not from the column. Fix: the model bench reads OUT where the control
leaves the top 5 % of its swing, where the switch starts to open, and the model samples at the
same instant. At typical the largest difference then fell to 0.38 mV, at count 16.

Feedback capacitance read with the OTA forced
---------------------------------------------
The capacitor network first held OUT with a source while the extracted charge amplifier's OTA
still drove it. At slow_hot the model then stood 1.98 mV above the transistor ramp at count 16,
growing evenly with the count. A charge meter between the array and the charge amplifier in the
ramp showed the array delivering sixteen times the network's unit charge to within 0.04 fC, so
the excess lay on the amplifier's side: the closed loop behaved as if Cf were 685.0 fF, where the
network had read 686.6 fF. With the OTA's output held apart from OUT by its own source, the
network reads 685.6 fF; forced together with OUT, the OTA's first stage takes the OUT step
through Cc while the charge is counted. Fix: the network places the drawn leaves, as the loop
benches do, with the OTA's output on its own source. The model's largest difference fell to
1.05 mV at slow_hot and 0.42 mV at typical (schematic array, extracted leaves) in the clean-clone
CI run of 05d3099.

DIN dropped with the last word line
-----------------------------------
The sequencer cleared DIN on the same clock edge that dropped word line 15, so the last row had
no hold time on its data, a race in silicon that RTL simulation does not show. Every other row
kept DIN through the next row's write. It was found by reading the sequencer while its bench was
written. Fix: DIN falls one clock later, on the first clock of the count phase.

Weight cell and mux without wire loads
--------------------------------------
A reading of the netlists before the issue closed found that the weight cell and the test mux,
which stay schematics, carried junction areas but no estimated wire loads. Fix: 2 fF on each
plate for its via stack, 1.5 fF on each row's X and WL across the cell, 2 fF on the mux's MID and
1 fF on its well net. Between the clean-clone CI runs of 6ff783e and 9324547 every row stayed
within its limit: the plate error at slow_cold went from 0.0030 to 0.0034 LSB, the history
figure moved by at most 0.0005 LSB, and the model's largest difference went from 1.05 to 1.06 mV.

A generator edited the instance under its box
---------------------------------------------
Moved into one placement procedure, the feedback array kept only one of its 36 units. The
procedure generated every device at the origin before moving it, and the kit's generator, given
a box on an instance of the same device, changes that instance instead of adding one. Fix:
devices placed by a corner or their centre are generated far outside the drawing and then
moved; devices placed by their own origin keep the old path. The split scripts then wrote GDS
identical to the single script's, layer by layer.

A kit diode stalled every transient
-----------------------------------
The first antenna repair put the kit's dantenna on the boost delay's RC node. Every transient
that held the boost timing then crawled: the settle deck ran for 18 minutes without finishing,
against 32 s with the same netlist less the diode. The diode's corner component has no
junction capacitance behind a series resistance of 486 kOhm, which leaves an internal node that
the time step cannot settle. Fix: a gate of 1 by 0.5 um on VSS (its source, drain and bulk on
VSS) adds the gate area that brings the node under the deck's antenna ratio, about 4 fF beside
the 150 fF cap.

PMOS read back as a pnp
-----------------------
The weight cell's first VDD well was 1.76 um tall, and Magic reads a well of under about
2.28 um from GDS as a pnpMPA, so LVS found a pnp where the schematic has PMOS devices. Fix: the
well is 2.51 um tall, still under the 2.99 um at which the kit's deck adds a buried layer.

Dummy top plates open
---------------------
The array's end dummies were shorted top to bottom by a 0.42 um TopVia1 box, which wrote no cut,
so their top plates floated. Fix: a 0.62 um box, as the feedback array's dummies use.

Column bench stopped at its first nanosecond
--------------------------------------------
On the extracted array the column bench stopped at 1.13 ns with "timestep too small": every latch
started balanced at 0.573 V, because the extracted netlist's latch nodes carry other names than
the schematic's and the bench's preloads no longer reached them. Fix: the preloads name the flat
nets of the extraction (xarray_x0_q), and the column deck starts every latch opposite to the first
bit it writes. Naming both the schematic and the flat nodes was tried first and voided the runs,
because ngspice warns of an initial condition on a node that does not exist.

Settle measure refused the plates' kick on X
--------------------------------------------
With the drawn array the plates kick X 1.3 mV above 1.2 V through the bench's 200 Ohm source,
which broke the rest tolerance that the settle measure took from X's maximum. Fix: X's rest levels
come from percentiles of the waveform.

Model ran ahead of the ramp
---------------------------
The ramp comparison started the model's X 0.1 ns before the deck's X crossed mid-supply, about
2.2 mV at count 16 fifteen nanoseconds after X, and the model began before the bench had set VCM,
so it rang up from 0 V and count 0 read 5.4 mV off. Fix: the model's X starts at 20.1 ns and the
model waits one step for VCM.

Model misses inside the settling
--------------------------------
The model row now compares every count 45 ns after X, as before, and 15 ns after X, inside the
settling. At 45 ns the model agrees within 0.14 to 0.31 mV. At 15 ns it misses the 3 mV row at
every corner, worst at count 16, where OUT is still falling through a 0.6 V step and 0.1 ns of
edge timing is worth about 2.7 mV. Each attempt keeps the parameters from block runs at the same
corner; none is fitted to the ramp. The figures are the largest difference at 15 ns, at typical,
slow_hot, slow_cold and fast_cold, from ``signoff sim`` of the model bench on the drawn column.

- One settling constant from the compute loop, as landed before: 13.9, 18.2, 24.3 and 19.1 mV.
- A hard slew clamp: -8.4 mV at typical, the only corner run.
- The input pair's square-law current as the slew limit: 5.4 mV at typical once the ramp's X
  timing was corrected.
- A loop per mode, each a two-pole loop from its bench's crossover and margin, slew from the
  settle bench's steepest 1 ns: 8.2, 39.3, 30.5 and 15.3 mV in the sign-off run of this change.
- The kick through Cf at X (OUT jumps 77 to 90 mV before it falls) read from the settle edge,
  with and without OUT's lag while the pair is switched: 47 to 51 mV at typical, 2.6 mV at
  slow_cold, so the kick alone overshoots the fast corners.
- A linear integrator under a fall limit that builds up as 1 - exp(-t/tau) after the edge, tau
  read from the settle edge, with the kick: 6.7, 20.7, 11.9 and 10.8 mV with Cc at 0.5 pF. This
  is the model now. On the final design, Cc at 0.55 pF and the feedback array widened, it reads
  5.2, 47.2, 15.4 and 8.2 mV in the clean-clone CI run of 267be32; slow_hot's fall ends later
  than its settle edge predicts.
- The same with a 0.2 ns dead time, or with the second pole scaled by M6's share of the current:
  worse at the worst corner or stalled.

Two effects stay out of the model. In the ramp the next stage reconnects its 0.5 pF 5 ns before
X, holding the previous count's level, so at count 16 the ramp sits 5.7 to 8.9 mV above the
settle bench's edge at 15 ns; even a copy of the settle edge would miss the row. The end of the
fall undershoots by 10 to 28 mV in the transistors, by corner, and no loop-bench figure predicts
it. The row stays missed and is listed in ``signoff/pending`` with its best figure.

COL to OUT beside the feedback units
------------------------------------
With the feedback array's units at 7.4 um both ways, the extracted charge amplifier carried
10.30 fF from COL to OUT, 1.16 fF more than sixteen times the 0.571 fF that each Cu of the array
carries beside its model, against the 1 fF allowed outside the units. The reset switch's own
strips gave 0.44 fF of it. The rest came from the feedback units' side neighbours: a top plate
1.2 um from the next unit's bottom plate, which the one-wide array never has. Fix: the feedback
array's columns stand 9.4 um apart (rows stay at 7.4 um), and the extraction reads 10.03 fF, so
0.88 fF lies outside the units. Columns at 8.4 um gave 0.96 fF.
