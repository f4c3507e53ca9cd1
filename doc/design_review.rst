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
     - Sample at 55 ns, X falls at 60 ns, RST rises at 70 ns; the tester strobe comes one
       clock before the sequencer drops X.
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
     - The offset budget carries 3 mV of injection; no dummy switch.
     - offset bench, 30 mismatch samples at every corner
   * - Binding rows must hold after extraction, but one configuration of kind models judges
       schematics, and the drawn charge amplifier had no configuration, benches or DRC and LVS
       gate of its own.
     - serious
     - Not built yet: the charge amplifier is drawn in the next step, and it then gets a kind
       analog configuration whose rows run the gain, loop, settle, offset and column benches
       on its extracted netlist at all four corners, with DRC and LVS. The item stands in the
       open list until then.
     - open item ``charge_amp_extracted``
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
