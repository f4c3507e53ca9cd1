SUSURRO-COLUMN datasheet
========================

SUSURRO-COLUMN is one column of a charge-domain compute-in-memory array on IHP SG13G2. It stores
sixteen 1-bit weights and returns the count of rows whose weight and activation are both 1 as a
voltage. Each row owns a 5 × 5 um cap_cmim unit Cu. When the row is active, its plate driver
lifts the unit's bottom plate from ground to VREF, and the top plates share the column line COL.
COL is the virtual ground of a charge amplifier whose feedback capacitor Cf is sixteen more
units of the same size, so OUT falls by VREF · Cu/Cf = 37.5 mV (one LSB) for each active
product::

    OUT = VCM - n · VREF · Cu/Cf = 0.85 V - n · 37.5 mV,   n = 0 ... 16

The gain is a ratio of like capacitors on a virtual ground. It depends on their matching and on
the loop gain, and not on switch sizes or the supply. A test mux copies OUT to PAD, and a small
test sequencer writes all ones and steps n from 0 to 16 so that a tester can read the whole
transfer at the pad.

.. code-block:: text

      X[15:0] WL[15:0] DIN         VREF                VCM  IBIAS  RST  TEST
         |       |      |            |                  |     |     |     |
      +--v-------v------v------------v--+   COL   +-----v-----v-----v-----v----+  OUT
      | column_array                     |-------->| charge_amp                 |--+---> next stage
      |  write_driver, 16 x weight_cell  |         |  ota, feedback_array,      |  |
      |  (6T latch, NAND2(Q,X), plate    |         |  reset_switch,             |  +--> test_mux --> PAD
      |   driver, Cu)                    |         |  boost_timing              |
      +----------------------------------+         +----------------------------+

The charge amplifier is drawn and extracted. The weight cells, the write driver and the test
mux are simulated from their schematics.

How it works
------------

A cycle starts in reset. The reset switch shorts Cf, so the OTA holds COL and OUT at VCM plus its
offset. When RST falls, the reset switch opens and the charge on COL is frozen. X then rises on
the active rows, their plates step by VREF, and the loop moves OUT until COL is back at the
virtual ground. The next stage samples OUT 45 ns after X. X falls, OUT returns near VCM, and RST
closes the loop again.

The OTA is a two-stage Miller amplifier. An lv NMOS pair with an lv PMOS mirror feeds a common-
source lv PMOS stage with Cc = 0.65 pF, and the tail and sink are hv NMOS devices mirrored from
the 10 uA IBIAS. The loop has to be stable in three settings: compute mode (feedback factor about
0.45, 0.5 pF on OUT), test mode (the 5 pF pad behind the mux) and reset (feedback factor 1). A
1.2 pF boost capacitor is switched beside Cc whenever RST or TEST is high, and it opens 2 to
5 ns after the reset switch so that any ringing has died inside the loop before COL is frozen.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - analog supply and ground
   * - VREF
     - analog in
     - 0.6 V
     - high level of the unit plates
   * - VCM
     - analog in
     - 0.85 V
     - non-inverting input and reset level of OUT
   * - IBIAS
     - analog in
     - 10 uA into the pin
     - bench current for the OTA's bias diode
   * - X[15:0]
     - digital in
     - 1.2 V CMOS
     - activations
   * - WL[15:0], DIN
     - digital in
     - 1.2 V CMOS
     - word lines and write data
   * - RST
     - digital in
     - 1 = reset
     - closes the reset switch and the boost
   * - TEST
     - digital in
     - 1 = test
     - closes the mux to PAD and the boost
   * - OUT
     - analog out
     - 0.25 to 0.85 V
     - 0.85 V − n × 37.5 mV into 0.5 pF
   * - PAD
     - analog out
     - 0.25 to 0.85 V
     - OUT through the test mux, 5 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 °C
   * - Process corners
     - typical (tt, 1.20 V, 27 °C), slow_hot (ss, 1.08 V, 85 °C, wcs passives), slow_cold (ss,
       1.08 V, 0 °C, wcs passives), fast_cold (ff, 1.32 V, 0 °C, bcs passives)
   * - Load on OUT
     - the next stage, a transmission gate onto 0.5 pF
   * - Load on PAD
     - 5 pF
   * - IBIAS
     - 10 uA, applied at least 3 us before the first count
   * - Sequencer clock
     - 100 MHz

IBIAS needs its lead time because the sink's gate sits behind a 61 kOhm filter that settles with
a time constant of about 0.5 us.

Cycle timing
------------

A compute cycle lasts 100 ns. Every control edge reaches the column through 200 Ω with a 0.2 ns
edge in the benches.

.. list-table::
   :header-rows: 1

   * - Time in the cycle
     - Event
   * - 0 ns
     - RST falls; the reset switch opens, and the boost opens 2 to 5 ns later
   * - 5 ns
     - the next stage starts to track OUT
   * - 10 ns
     - X rises on the active rows
   * - 55 ns
     - the next stage opens and holds OUT, 45 ns after X
   * - 60 ns
     - X falls, and OUT returns near VCM
   * - 80 ns
     - RST rises; the reset switch and the boost close
   * - 100 ns
     - the next cycle starts

The next stage must not connect its held capacitor during reset. Its charge then lands while the
compute loop holds OUT, where it leaves no trace on COL. Weights are written with RST high and X
low: DIN is set and WL[i] is pulsed for 20 ns.

In test mode the sequencer holds TEST high and runs from a 100 MHz clock. It writes ones into
the rows one word line at a time (DIN set one clock ahead, each word line high two clocks),
then for each count n from 0 to 16 it releases RST, raises X[n-1:0], strobes the tester 32
clocks later, drops X one clock after the strobe and raises RST again. One count takes 43
clocks, and the whole test about 7.8 us.

Results
-------

Every figure below comes from one sign-off run of both configurations, named at the head of the
tables. "Extracted" means that the charge amplifier, or the leaves that a bench places, are the
netlists that Magic extracted from the drawn GDS. The status column is the sign-off tool's own
wording. Its "on the schematic" means that some cell of that bench, the weight cells and the mux,
is still a schematic.

.. include:: datasheet_results.rst

Three figures need a word. The noise is an estimate: ngspice has no periodic noise analysis, so
two ``.noise`` runs give the sample frozen at reset release and the amplifier's own noise in
compute mode. The step per count at the sample is about 2 % under 37.5 mV, because the drawn
feedback array carries about 13 fF of wiring between COL and OUT beside its sixteen units (Cf of
625.4 fF against sixteen units of 38.3 fF in the model bench's network at typical), and at count
16 that uses about 0.3 LSB of the function rows' 0.5 LSB. The stretch settling row
(25 ns) is missed at slow_hot, with three attempts recorded in the design failures.

Curves
------

.. figure:: transfer.png

   The 17-count transfer at the sample instant, transistors (dots, the model bench's ramp) and
   model (lines), and the INL of the column bench's upward counts after an endpoint fit (dotted:
   the model's, which is zero by construction).

.. figure:: loop_gain.png

   Loop gain in compute mode and test mode (OUT at 0.55 V) and during reset (OUT at 0.85 V), at
   typical and fast_cold, from the loop benches on the extracted leaves. Below about 100 kHz the
   benches' 100 MOhm DC path on COL shapes the compute and test curves.

.. figure:: settling.png

   OUT after a 0-to-16 and a 16-to-0 step, against the level it holds before the next edge,
   with the ±0.25 LSB band, at each corner.

.. figure:: offset.png

   Output offset at count 0 after reset, 30 mismatch samples a corner.

.. figure:: charge_amp_layout.png

   The drawn charge amplifier: the OTA with its bias diode, the feedback array of 16 units and
   20 dummies, the reset switch and the boost timing.

The model
---------

``rtl/column_model.sv`` is a real-number SystemVerilog model with the column's ports. Its OUT
settles with one time constant towards

.. code-block:: text

    OUT(n, t) = VCM + Vos - n · g0 · T0/(1 + T0) · (1 - exp(-t/τ))

after each edge of X, and towards VCM + Vos during reset. PAD follows OUT while TEST is high.
The four parameters come from a file, one set per corner, which the model bench writes from
block runs at that corner:

- g0, the step per count, from the capacitor network alone: one weight cell's plate step and an
  OUT step move charge into COL while sources hold COL and OUT.
- Vos, the offset at count 0, from the offset bench with no mismatch.
- T0 = β · A0, with A0 from the OTA gain bench at OUT = 0.55 V and β = Cf over COL's total
  capacitance, both from the network.
- τ, from the compute loop's crossover and phase margin. For a loop with its second pole at
  ωc · tan(PM), the slowest closed-loop decay is the envelope of a complex pole pair at half that
  pole, or the slower real pole when the pair is real.

The bench then runs the model in Icarus and a transistor ramp of counts 0 to 16 at the same
corner, and compares OUT where the next stage starts to open. The model's parameters at each
corner and its agreement are in the last table of the results.

The test sequencer
------------------

``rtl/sequencer.sv`` is checked in three ways. A self-checking bench runs it against the column
model in test mode and counts every slip: the write phase (one word line at a time, DIN set up
before and held through each pulse), the counts in order as a thermometer code of X, the strobe's
place (RST low, X stable for 32 clocks, one strobe a count) and each strobed PAD level within
0.5 LSB of VCM − n × 37.5 mV. A reset test in Icarus fills the registers with unknowns and
random patterns, asserts reset and counts unknown output bits in reset and for 1000 clocks
after. The flow script ``flow/sequencer.sh`` takes it through the platform's stock OpenROAD
flow at 100 MHz with the slow and fast Liberty corners and a 5 % derate, then times the routed
block at both corners with the extracted parasitics.

Open points
-----------

The stretch settling row (25 ns) is missed at slow_hot. At the crossing of ff, 85 °C and 1.08 V
the open mux passes about 27 nA between PAD and OUT, against the 1 nA row that holds at the four
corners. That current flows into OUT's low closed-loop impedance and moves the sample by well
under a microvolt, and it is recorded in the crossings record rather than fixed.
