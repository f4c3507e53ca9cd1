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
