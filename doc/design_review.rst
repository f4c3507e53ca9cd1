Design review
=============

The architecture (SUSURRO-COLUMN architecture, sections Blocks, Budgets and Verification) was
reviewed before any circuit was drawn, by working concrete cases through it: headroom, range,
stability at the worst corner with real loads, the logic's sequences and the run time of the
longest bench. A second review of the architecture against the specification added one case.
The table keeps each failing case with its fix and the bench or run that covers it. Rows
marked *design* were found while the first circuits were simulated.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - First-stage headroom at slow_hot: with M6 at 0.5 uA/sq, M2's Vds falls below its vdsat,
       the first stage collapses and the 60 dB gain row fails.
     - serious
     - Mirror and M6 densities of 0.2 uA/sq or less; a rule of Vds - vdsat of at least 50 mV for
       M1, M2, M5, M6 (OUT at 0.85 V) and M7 (OUT at 0.25 V) at both slow corners. The mirror now
       runs at 0.15 uA/sq and M6 at 0.075 uA/sq.
     - gain bench at every corner (rows headroom_m1 to headroom_m7); ``make crossings``
   * - PMOS speed: at L = 1 um the second pole and the mirror pole sit near the crossover, and
       C1 of 0.4 pF cannot be met.
     - serious
     - Mirror and M6 at L = 0.5 um, C1 budgeted from gm2/wT6, Cc = 0.65 pF. M5, M7 and the
       bias diode are sg13_hv_nmos.
     - loop_compute at every corner; ``make crossings`` at ss, 0 C with bcs passives
   * - The next stage sampled OUT at the instant X fell; 10 to 20 ps of skew costs up to
       0.5 LSB at count 16.
     - serious
     - Sample at 55 ns, X falls at 60 ns, RST rises at 70 ns (80 ns since the review of the
       first circuits); the tester strobe comes one clock before the sequencer drops X.
     - column bench (kit switch on 0.5 pF opening at 55 ns); tester bench
   * - Reset loop: with RST closed the feedback factor is 1 and the margin is 26 to 46 degrees
       without the boost; a boost that opened before the reset switch would freeze ringing
       into COL.
     - moderate
     - The boost closes while TEST or RST is high and opens 2 to 5 ns after the reset switch,
       through an rhigh-MIM delay. Own row: at least 45 degrees.
     - loop_reset at every corner (row pm_reset); switches bench at every corner (row
       boost_delay, 2 to 5 ns); loop_reset_unboosted in ``make crossings``
   * - Compute margin is worst cold, not fast: at ss, 0 C with bcs caps it fell to 54 to 60
       degrees.
     - moderate
     - Cc = 0.65 pF, gm1 and gm2 taken per corner from the kit.
     - loop_compute at slow_cold; ``make crossings`` at ss, 0 C with bcs passives
   * - Loop benches' DC path: a 1 TOhm resistor on COL is overridden by leakage at slow_hot and
       the low-output case is never measured.
     - moderate
     - A bounded servo through 100 MOhm sets the OUT level, and each loop bench fails when OUT
       lies more than 10 mV from its target. The input pair's gate leakage (about 40 pA) is
       why 1 GOhm was not enough.
     - loop_compute, loop_test, loop_reset print ``level_miss_mv`` and fail above 10 mV
   * - Reset-switch injection: a PMOS sized for 2 kOhm carries about 2 fC, so 2 to 3 mV at OUT.
     - moderate
     - The offset budget carries 4.5 mV of injection (3.2 to 4.2 mV measured on the
       schematic at the cold corners); no dummy switch.
     - offset bench, 30 mismatch samples at every corner
   * - Binding rows must hold after extraction, but one configuration of kind models judges
       schematics, and the drawn charge amplifier had no configuration, benches or DRC and LVS
       gate of its own.
     - serious
     - The charge amplifier is drawn. ``signoff/charge_amp.toml`` (kind analog) runs DRC and LVS
       on the assembly and its four leaves and holds the gain row on the extracted OTA; the
       column configuration simulates the extracted assembly in every bench that places it,
       and the extracted leaves in the gain and loop benches.
     - ``signoff run signoff/charge_amp.toml``; every row of ``signoff/column.toml``
   * - *design* The lv NMOS reaches only gm/gds of 18 to 19 near its knee at slow_hot, so the
       first stage gives 23 dB, not the budgeted 25 to 26, and the first sizes gave 56.6 dB.
     - serious
     - M6 at 0.075 uA/sq (1000/0.5 um), which lifts N1 and lowers M6's vdsat; sink, tail and
       bias diode at L = 4 um; input pair at L = 1.5 um. 62.5 dB at slow_hot.
     - gain bench at every corner
   * - *design* A plain transmission gate for the test mux spans 0.8 to 54 kOhm across corners
       and signal; at ss, 0 C, 1.08 V both devices are near threshold at mid-rail.
     - serious
     - A series rppd carries most of R_on, and the gate's PMOS well is tied to its OUT side.
     - mux bench at every corner (rows mux_ron_min, mux_ron_max)

Review of the first circuits
----------------------------

Simulating the first schematics (no mismatch, one corner a run) found seven faults that no
row could see. Each was repaired at its cause, and each now has a row or a test. The changes
to the plan (the sink's bias filter, the boost switch on OUT's side, the switched mux well and
the new reset timing) were then worked through by a reviewer who had no part in them, on the
schematic at slow_cold and fast_cold; that review's findings follow the table. Figures below
are from ``signoff sim`` runs of the schematic at one corner, the one named.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Slow tail on the bias line: each 16-count edge kicked the shared bias node by about
       10 mV through M7's gate-drain overlap, and it recovered in 130 ns. OUT at the sample was
       2.7 mV (0.073 LSB) short of its value 1 us later at slow_hot.
     - serious
     - M7's gate behind a 61 kOhm rppd on its own 8.4 to 8.9 pF; the diode node feeds only the
       tail. The settle bench holds X for 1 us and measures against the settled level. Tail
       0.005 LSB at slow_hot.
     - row settle_tail (at most 0.02 LSB) at every corner
   * - The tester read a different transfer: the strobe 320 ns after X read up to 8.2 mV above
       the compute-mode sample at count 16 (slow_hot).
     - serious
     - Follows from the tail above. The tester bench prints its 17 levels, and ``make levels``
       compares them with the column bench's levels of the same run. On the extracted core the
       tester reads 0.02 to 0.054 LSB above the compute-mode sample, more than the 0.05 LSB
       that would let the tester stand for compute mode at slow_hot, so the README no longer
       claims that it does.
     - tester bench (level_00 to level_16); ``make levels``, shown in the README
   * - A count remembered the last one: RST rose 10 ns after X fell, with OUT still slewing,
       and the next stage dumped its held charge into the reset loop at 80 ns. Count 0 read
       7 mV low after a 16 at slow_hot.
     - serious
     - RST rises at 80 ns, and the next stage tracks from 5 ns, after the boost has opened.
       The column bench also reads the counts in a scrambled order (16, 0, 15, 1, ...), and
       INL is the worse order.
     - row history (at most 0.03 LSB) and row inl at every corner
   * - The test mux's well sat on the mux's middle node in compute mode, and its pad-side
       junction was forward-biased by up to 0.66 V; count 16 read 6.8 mV high with PAD at VDD.
     - serious
     - The well switches to VDD in compute mode and to the middle node in test mode; its
       junction to the substrate is in the netlist. Gate PMOS at L = 0.18 um.
     - row mux_pad_leak (at most 1 nA) at every corner
   * - The open boost plate fell to -31 mV at slow_cold, and the switch's NMOS drew about
       40 nA from N1.
     - moderate
     - The boost switch sits on OUT's side, so the open plate stays near OUT's reset level.
     - row boost_plate (at least 100 mV inside the rails) at every corner
   * - The loop benches' unwrapping reported 240 degrees for a loop with an extra inversion,
       so an OTA with swapped inputs would pass.
     - serious
     - The phase is folded at 1 kHz; each loop bench fails when the margin lies outside -180
       to 180 degrees or the low-frequency phase is more than 90 degrees from negative
       feedback.
     - ``tests/test_loop_margin.py`` (linear stand-ins at 60 and 45 degrees, an inverted loop,
       a servo with a lag); planted fault ``ota_inputs_swapped``
   * - The step at the sample read 37.99 mV per count at slow_hot, against 37.43 mV from the
       capacitor ratio and the DC gain: 9 mV at count 16.
     - moderate
     - Split below. After the repairs above, what remains at count 16 is budgeted to 2 mV.
     - settle bench (``step_sampled_mv``, ``step_settled_mv``); the model row later

The step at the sample instant
------------------------------

At slow_hot the first-order step at count 16 is 16 · VREF · Cu/Cf · βA0/(1 + βA0) =
598.8 mV, with A0 = 61.2 dB from the gain bench and β = 0.45. Before the repairs the sample
read 607.8 mV (37.99 mV a count) and the tester 600.5 mV. The tester strobes 320 ns after X,
when the bias line has nearly recovered, so about 7 mV of the excess was the bias tail, and
the upward-only ramp carried the memory of the count before.

After the repairs, the settle deck at slow_hot gives for the 0-to-16 step, in compute mode,
599.25 mV 45 ns after X, 598.98 mV at 320 ns and 599.06 mV at 1 us. In test mode (the same
deck with TEST high) OUT ends 0.1 mV from the compute-mode level at 320 ns and 1 us; at 45 ns
the test-mode loop is still slewing, which is why the tester waits 32 clocks. What remains at
count 16 is budgeted as follows.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Cause
     - At count 16
     - Held by
   * - Tail between the sample and 1 us (sink filter, tail current)
     - 0.2 mV
     - row settle_tail, 0.02 LSB = 0.75 mV
   * - Settled step above the first-order value (COL's parasitics and the loop gain at the
       count-16 level, not in the first-order equation)
     - 0.2 mV
     - the model row, once the model is built
   * - Memory of the count before (0.005 LSB at slow_hot, 0.012 LSB at slow_cold)
     - 0.2 to 0.5 mV
     - row history, 0.03 LSB = 1.1 mV
   * - Total
     - 0.6 to 0.9 mV
     - budget 2 mV

With the model built, the model row reads at most 1.06 mV, at slow_hot and count 16, in the
clean-clone CI run of commit 9324547 (extracted leaves in the network, extracted core in the
ramp). Two effects that the first-order equation leaves out account for most of it. The OTA's
gain falls from
67.3 dB at OUT = 0.55 V, where T0 is taken, to 63.8 dB at 0.25 V, which adds about 0.3 mV at
count 16 (arithmetic on that run's gain figures). The closed loop behaves as if Cf were about
0.6 fF smaller than the network reads with the OTA's output held apart, which adds about 0.5 mV
(from the scratch ramp with a charge meter in design failures, section Feedback capacitance read
with the OTA forced). The last 0.3 mV was not split further. The row holds at every
corner, so nothing was mended.

Review of the changed plan
--------------------------

The reviewer ran eight ngspice decks on the schematic and estimated the rest by hand. These
held: the sink's DC path and noise (under 0.5 uV rms at OUT), the open boost plate's junctions
(at least 0.15 V reverse at fast_cold) and leakage (under 10 uV a cycle, reset every cycle),
the test and reset margins with the switch's R_on in series with the boost (at least 60.8
degrees in reset), the mux well's DC hold, the next stage reconnecting at 5 ns (the sample
moves by 0.04 mV or less with history) and the 20 ns reset at fast_cold. Its risks, and what
we did with them:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Risk
     - Answer
   * - Power-up: the sink's gate filter needs about 3 us to settle within 1 mV after IBIAS is
       applied, and count 0 read 12 mV high 0.9 us after power-up at slow_cold. Every bench
       starts from an operating point.
     - IBIAS must be applied at least 3 us before the first count; the README's operating
       conditions say so. The sequencer's own wait after reset comes with its bench.
   * - A 20 ns reset leaves less margin on the history row once the loop is extracted (about
       0.025 LSB estimated at slow_cold with a 20 % slower loop).
     - The history row runs on the extracted core at every corner.
   * - TEST edges: the well's junction model stopped ngspice (timestep too small) 1.4 ns
       after TEST rose at 85 C.
     - By hand, PAD stays within the gate's drop of the well, because MID sits behind the
       series resistor. A scratch run at fast_cold gave at most 73 mV of forward bias with the
       pad precharged to either rail; at 85 C the transient stops at the same diode, so no
       bench toggles TEST.
   * - The reset release steps OUT by 3.2 to 4.2 mV, above the 3 mV budget for injection.
     - The offset row holds with more than five times margin; the budget now reads 4.5 mV.
   * - Found by ``make crossings`` on the extracted core: at ff, 85 C and 1.08 V the open mux
       passes 27 nA between PAD and OUT, against the 1 nA that the four corners hold. It is
       subthreshold current of the minimum-length gate devices, not a forward junction.
     - The current flows into OUT, whose closed-loop output impedance is about 20 Ohm
       (estimated, not simulated), so the sample moves by under 1 uV. The kit's lv NMOS leaks
       more at longer L (a lone 12 um device at that corner: 27 nA at 0.13 um, 63 nA at 0.18 um,
       145 nA at 0.3 um), so only a narrower gate, with more on-resistance, would cut it. The mux
       is left as it is, and the finding is in the README.

Review of the drawn core, the model, the logic and the datasheet
----------------------------------------------------------------

The landing with the drawn charge amplifier, the model and the sequencer's flow was reviewed
on its clean-clone run: the layout script was read and the cells extracted again, the model
and the logic were read and thirteen one-line RTL slips were run through the sequencer's
benches, and about 60 figures of the README and datasheet were compared with the run's
reports. The whole column was then drawn, and each case below was repaired or is listed in
``signoff/pending``. Figures marked *extracted* are from ``signoff extract`` of the drawn
cells at this commit, read as coupling capacitances of the flat netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - COL to OUT carried 12.6 fF beside the 16 feedback units (their own fringe, which the
       schematic Cu lacked, plus Metal5 straps under TopMetal1 straps, a TopMetal1 patch at
       COL's drop and COL's Metal2 line across the array); the step read 36.66 to 36.81 mV.
     - serious
     - Every Cu and every feedback unit is drawn by one procedure (``unit`` in
       ``layout/draw.tcl``) with the same TopMetal1 strap and bottom-plate contact. The
       feedback array's top plates join only north to a TopMetal1 bar, its bottom plates
       only on Metal4 underneath, and COL lands on the bar by one via stack and ends there.
       The feedback array's columns stand 9.4 um apart, against 7.4 um for its rows and the
       array's rows. Extracted: 0.571 fF from COL to each array plate beside the Cu model,
       10.03 fF from COL to OUT in the charge amplifier, so 0.88 fF lies outside the units,
       0.44 fF of it the reset switch's own strips.
     - row step on the whole extracted column
   * - OUT's line ran over the bias diode and the tail: IBIAS to OUT 8.8 fF, TAIL to OUT 7.6 fF.
     - moderate
     - The middle hv row carries OUT only over its M7 ends, the trunks cross it on Metal4
       over a VSS shield, M6's trunks stop at the top hv row, and a VSS line runs on the tap
       between the lower OUT bus and the diode's gate line. Extracted: IBIAS to OUT 0.71 fF,
       TAIL to OUT 0.17 fF. OUT to SINK reads 60 fF, nearly all of it M7's drain strips
       beside its own gate fingers; that is the device's own, and the sink's filter is there
       for it.
     - rows settle_tail and history on the whole extracted column
   * - The input pair had one dummy at each end and its inputs left on different layers and
       sides.
     - moderate
     - Two dummies at each end (dummy dummy A B B A dummy dummy); both inputs leave from the top
       contacts to the right edge on Metal2, A's gates bridged on Metal4 over B's riser.
       The OTA's schematic lists its 16 supply-tied dummies.
     - LVS of ota and charge_amp; row offset
   * - No bench moved the digital lines beside COL.
     - moderate
     - ``benches/xcouple.sp`` raises and drops all 16 X lines with every weight at 0 on the
       whole extracted column. Extracted: COL to any X line 0.0011 fF, to BL 0.006 fF, to BLB
       0.013 fF, to a WL line none.
     - row x_coupling
   * - Antennas were not run; four Ant.b markers (TopMetal1, TopMetal2) on the boost delay's
       RC node, whose 10 by 10 um cap carries its TopMetal1 plate to two minimum gates.
     - moderate
     - A command bench runs the kit's antenna deck on every drawn GDS. The RC node got a
       gate of 1 by 0.5 um on VSS beside the logic, which brings the ratio under the deck's
       limit. A kit diode was tried first and stalled every transient that held the boost
       timing, so it was replaced.
     - row antenna in ``signoff/column_top.toml``
   * - The sequencer's bench passed four slips that break the column's timing.
     - serious
     - The bench checks the reset length, X at least one clock inside the RST-low window,
       word lines only with RST high and X low, and DIN held through each pulse. Each slip
       gave 16, 16, 49 and 1 failures on a scratch copy; a reset held one clock is planted.
     - row sequencer_bench; fault reset_short
   * - The model had one settling constant and PAD copied OUT.
     - serious
     - A loop per mode (compute, test, reset) from the loop benches, the compute slew from
       the settle bench, PAD through the mux's R_on into 5 pF; the model's PAD is compared
       with the tester bench's at each strobe.
     - rows model and model_pad
   * - The model stored g0 in volts and took T0 at one level.
     - moderate
     - The step is Cu/Cf times the model's VREF input at run time; the loop gain follows
       OUT's level along its path, from the gain bench's three levels.
     - pytest at VREF = 0.5 V; row model
   * - The agreement row compared only at the sample instant.
     - serious
     - The model row compares every count 45 ns and 15 ns after X. At 15 ns it is not met;
       the attempts and the best figures are in the design failures and in
       ``signoff/pending``. The crossed boost lines are planted against the model row.
     - row model; fault boost_lines_crossed_model
   * - A failed loop run still gave a settling constant.
     - serious
     - The model bench refuses a loop log with a 'fails' line, no pm_deg or a missing level.
     - pytest with a failed loop log
   * - Labels claimed more than the run: twelve rows read 'extracted' that the tool reported
       on the schematic.
     - serious
     - Every block is now drawn and every bench runs on extractions; the README and the
       datasheet give the tool's own word for each row and state that the extraction is
       capacitance only and that antennas and metal density are outside the tool's checks.
     - README and datasheet read against the run's report
   * - TEST was never toggled at 85 C; ``make levels`` printed a miss and exited 0; the open mux
       passed 27 nA at ff, 85 C, 1.08 V.
     - serious
     - ``benches/test_edge.sp`` raises and drops TEST at every corner with PAD from 0 V and
       from VDD and holds OUT's recovery and PAD's current. ``make levels`` fails beyond its
       bound. The 27 nA crossing figure is in ``signoff/pending``: a longer NMOS leaks more in
       this kit, and two in series still pass 19.5 nA.
     - rows test_rise_recovery, test_fall_recovery, test_edge_pad_leak; ``make levels``
   * - No row held the absolute step.
     - serious
     - Row step, 37.31 to 37.69 mV, on the whole extracted column; the datasheet's ports table
       gives the measured step and the transfer plot the error against the ideal line.
     - row step
   * - (Review of the plan) The first 3 fF allowed for COL to OUT wiring, with finite loop gain,
       put the step under the row at slow_hot.
     - moderate
     - COL to OUT outside the units held under 1 fF (above).
     - row step
   * - (Review of the plan) A nulling-resistor trial after the column was drawn would redraw
       the charge amplifier and rerun every row.
     - minor
     - The trial came first, on the schematic at the four corners, and the OTA was then
       redrawn once with RZ of about 1 kOhm and Cc of 0.55 pF (design failures, section
       Stretch settling not reached).
     - rows settle and settle_stretch, pm_compute, pm_test, pm_reset
