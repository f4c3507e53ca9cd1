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

Every block is drawn, and every figure below is taken on extractions: the whole column's flat
extraction for the benches that place the column, and the extracted leaves, with the joining
wires' loads measured on the assemblies, for the gain and loop benches. The extraction is
capacitance only.

How it works
------------

A cycle starts in reset. The reset switch shorts Cf, so the OTA holds COL and OUT at VCM plus its
offset. When RST falls, the reset switch opens and the charge on COL is frozen. X then rises on
the active rows, their plates step by VREF, and the loop moves OUT until COL is back at the
virtual ground. The next stage samples OUT 45 ns after X. X falls, OUT returns near VCM, and RST
closes the loop again.

The OTA is a two-stage Miller amplifier. An lv NMOS pair with an lv PMOS mirror feeds a common-
source lv PMOS stage with Cc = 0.55 pF in series with RZ, an rppd of about 1 kOhm that moves
the zero of Cc into the left half-plane, and the tail and sink are hv NMOS devices mirrored from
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
     - 0.85 V − n × step into 0.5 pF; the step measures 37.41 to 37.45 mV on the whole
       extracted column (row step), against VREF/16 = 37.5 mV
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

Whatever drives the column must keep these rules, which the sequencer's bench checks on every
edge: RST stays high for at least 20 ns between counts; X rises at least 10 ns after RST falls and
falls at least 10 ns before RST rises again; a word line is high only while RST is high and every
X is low; and DIN holds its level from before a word line rises until after it falls.

In test mode the sequencer holds TEST high and runs from a 100 MHz clock. It writes ones into
the rows one word line at a time (DIN set one clock ahead, each word line high two clocks),
then for each count n from 0 to 16 it releases RST, raises X[n-1:0], strobes the tester 32
clocks later, drops X one clock after the strobe and raises RST again. One count takes 43
clocks, and the whole test about 7.8 us.

Results
-------

Every figure below comes from one sign-off run of every configuration, named at the head of the
tables. "Extracted" means the netlists that Magic extracted from the drawn GDS, capacitance
only: the whole column for the benches that place it, the array, the mux and the charge
amplifier's leaves for the benches that place those. The status column is the sign-off tool's
own wording. Antennas are outside the tool's checks and are run by the project's own bench on
the kit's deck; metal density is not run.

.. include:: datasheet_results.rst

Three figures need a word. The noise is an estimate: ngspice has no periodic noise analysis, so
two ``.noise`` runs give the sample frozen at reset release and the amplifier's own noise in
compute mode. The step per count is 0.2 % under VREF/16, because 0.88 fF lies between COL and
OUT outside the sixteen feedback units (half of it the reset switch's own strips) and finite
loop gain takes the rest; every unit, in the array and in Cf alike, carries the same
fringe of about 0.57 fF beside its model, because both are drawn by one procedure. The model
row is missed 15 ns after X, inside the settling, and is listed with its attempts as an open
point below.

Curves
------

.. figure:: transfer.png

   OUT at the sample instant against the ideal line 0.85 V − n · VREF/16, from the column bench;
   the INL of the same levels after an endpoint fit; and the model against the transistor ramp
   45 ns (solid) and 15 ns (dotted) after X, with the ±3 mV of the model row.

.. figure:: loop_gain.png

   Loop gain in compute mode and test mode (OUT at 0.55 V) and during reset (OUT at 0.85 V), at
   typical and fast_cold, from the loop benches on the extracted leaves. Below about 100 kHz the
   benches' 100 MOhm DC path on COL shapes the compute and test curves.

.. figure:: settling.png

   OUT after a 0-to-16 and a 16-to-0 step, against the level it holds before the next edge,
   with the ±0.25 LSB band, at each corner.

.. figure:: offset.png

   Output offset at count 0 after reset, 30 mismatch samples a corner.

.. figure:: column_layout.png

   The drawn column: the array of 16 weight cells standing on the charge amplifier's feedback
   array, the OTA with its bias diode, the reset switch, the boost timing and the test mux
   beside OUT.

The model
---------

``rtl/column_model.sv`` is a real-number SystemVerilog model with the column's ports. For n
active products OUT heads towards

.. code-block:: text

    OUT(n) = VCM + Vos - n · (Cu/Cf) · VREF · T/(1 + T)

where VREF is the model's input at run time and the loop gain T follows OUT's level along its
path, from the gain bench at 0.25, 0.55 and 0.85 V. Each mode has its own loop: a two-pole loop
built from the compute, test or reset loop bench's crossover and phase margin. At X's edge OUT
first takes the kick that the plates give through Cf, then falls no faster than the settle
bench's steepest slope, a limit that builds up with the time constant that the settle edge
shows. PAD follows OUT through the mux's R_on, from the mux bench, into the 5 pF pad. Every
parameter comes from block runs at the same corner, written to a file that the model reads:

- Cu/Cf and COL's capacitance from the capacitor network alone, with the OTA's output held apart.
- Vos, the offset at count 0, from the offset bench with no mismatch.
- The loop gain from the gain bench and the network's β, at each of the three levels.
- Each mode's loop from its loop bench; the bench refuses a loop log with a failure line, no
  margin or a missing level.
- The slew, the kick per count and the slew's build-up from the settle bench's 0-to-16 edge.
- The mux's R_on from the mux bench.

The bench then runs the model in Icarus and a transistor ramp of counts 0 to 16 at the same
corner, and compares every count 45 ns after X, at the sample, and 15 ns after X, inside the
settling, and the model's PAD with the tester bench's PAD at each strobe. At 45 ns and at the
strobes it agrees within a fraction of a millivolt. At 15 ns, with OUT still falling through a
0.6 V step, it is several to 20 mV off at count 16, because the ramp's next stage reconnects its
held 0.5 pF just before X and the end of the fall undershoots by an amount that no block
figure predicts. The model's parameters at each corner and its agreement are in the last table
of the results.

The test sequencer
------------------

``rtl/sequencer.sv`` is checked in three ways. A self-checking bench runs it against the column
model in test mode and counts every slip: the write phase (one word line at a time, DIN set up
before and held through each pulse), the counts in order as a thermometer code of X, the strobe's
place (RST low, X stable for 32 clocks, one strobe a count), each strobed PAD level within
0.5 LSB of VCM − n × 37.5 mV, and the column's timing rules above. A reset test in Icarus fills the registers with unknowns and
random patterns, asserts reset and counts unknown output bits in reset and for 1000 clocks
after. The flow script ``flow/sequencer.sh`` takes it through the platform's stock OpenROAD
flow at 100 MHz with the slow and fast Liberty corners and a 5 % derate, then times the routed
block at both corners with the extracted parasitics.

Open points
-----------

The model row (3 mV) is missed 15 ns after X at every corner, worst at slow_hot; seven attempts
are recorded in the design failures, section Model misses inside the settling, and the planted
fault aimed at the model row runs with ``--release`` until the row passes. At the crossing of
ff, 85 °C and 1.08 V the open mux passes about 27 nA between PAD and OUT, against the 1 nA row
that holds at the four corners. That current flows into OUT's low closed-loop impedance and
moves the sample by well under a microvolt; it is listed in ``signoff/pending`` rather than
fixed, because a longer NMOS leaks more in this kit.
