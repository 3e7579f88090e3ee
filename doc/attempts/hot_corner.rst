=========================================
Attempts: junction rows at the hot corner
=========================================

The rows below are missed at ff_hot (process ff, 0.66 V, 70 C). Every figure
comes from ``signoff sim`` on ``signoff/lowpass.toml``, one run per bench and
corner, with the extracted OTA in both positions and the bias block as
schematic, unless a row says otherwise. The mismatch rows use the 30 fixed
seeds at tt and at ff_hot.

1 Analysis
==========

Each NMOS CMFB half on an output sits in a p-well that is the output itself,
so its n+ source and drain are forward biased by about VDD/2. At 70 C the
current of such a junction is about 80 times that at 27 C, while the OTA's
transconductance falls as 1/T. In the design as now built (attempt 2) the
halves on one output carry 24 pA at tt and 1.93 nA at ff_hot, and one OTA's
output conductance is 2.2 nS per side at tt and 59 nS at ff_hot (``outnode``
bench, schematic with the drawn junction areas). Against a transconductance
of about 64 nS per input in the 300 Hz range and a quarter of it in the 75 Hz
range, both integrators become lossy. The passband gain falls, the 75 Hz
range falls further, so the ratio of the two -3 dB frequencies drops, the
exponential junction current adds third harmonic, and the common-mode loop of
the 75 Hz range has no gain left to cross unity.

The specification puts the bulks of the NMOS halves on the outputs, so each
output carries the halves of both output mirrors, at least two. One minimum
half (W = 0.42 um, both diffusions shared) with its bulk at VDD/2 conducts
0.32 nA and 8.4 nS at ff_hot, against 4 pA and 0.3 nS at tt (``kit_half``
bench). Two of them load each output with at least 17 nS, against at most
about 22 nS of transconductance in the 75 Hz range at the 100 nW power limit,
so the 75 Hz range keeps a loss of several dB whatever the sizing. Narrowing
the halves also multiplies their threshold mismatch, and attempt 3 shows the
offset sigma rising to 69 mV. The gain, function, ratio and THD rows at
ff_hot are therefore out of reach with this topology, and stay listed with
their best figures.

2 Attempt 1: the first landing, as drawn
========================================

Output halves 1.26 x 8 um (NMOS) and 1.26 x 3 um (PMOS), four to each output
p-well or n-well, output mirror gain 2, C1 34 pF and C2 10 pF per side. On the
first landing's schematic, whose halves carried no sidewall junction, the
ff_hot figures were function -4.99 dB, ratio 3.17, THD 1.20% and 2.11%,
cm_error 25.09 mV. Drawn and extracted, with the well diodes, the same design
gives the figures below, and it also misses two rows at tt (Failures,
section 12).

The figures of attempt 1, drawn and extracted, are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - function (60 Hz gain)
     - -0.42 dB
     - no operating point
     - -10.94 dB
   * - f3db_ratio
     - 3.86
     - 3.73
     - 2.16
   * - thd_60hz
     - 0.92%
     - 0.78%
     - 3.53%
   * - thd_15hz
     - 2.09%
     - 0.83%
     - 1.72%
   * - cm_error
     - 0.15 mV
     - 1.98 mV
     - 19.25 mV
   * - gain_1hz_300, gain_1hz_75, gain_15hz_75
     - -0.41, -0.96, -1.001 dB
     - -0.23, -0.26, -0.27 dB
     - -10.77, -24.64, -25.67 dB
   * - offset_sigma, cm_sigma
     - 30.8 mV, 4.47 mV
     -
     - 8.36 mV, 2.94 mV

3 Attempt 2: output gain without more junction
==============================================

The output mirrors' gain B rises from 2 to 3 by a third NMOS and PMOS top,
while each NMOS output mirror keeps the four halves of two units, shortened
to L = 5.33 um so that the bottom keeps its share of the stack. Each output
p-well therefore still carries four halves, and the transconductance rises by
half against the same junction current. C1 rises to 48 pF and C2 to 16 pF per
side to hold the cutoff. Power at tt rises from 66.5 nW to 78.1 nW. This is
the design as built.

The figures of attempt 2 are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - function (60 Hz gain)
     - -0.40 dB
     - -0.25 dB
     - -9.33 dB
   * - function_typ (rejection)
     - 39.7 dB
     - 41.5 dB
     - 30.4 dB
   * - f3db_ratio
     - 3.85
     - 3.73
     - 2.42
   * - thd_60hz
     - 0.75%
     - 0.75%
     - 3.29%
   * - thd_15hz
     - 1.63%
     - 0.78%
     - 1.80%
   * - cm_error
     - 9.58 mV
     - 9.13 mV
     - 9.98 mV
   * - cm_stability
     - 91.2 deg
     - 90.6 deg
     - 128.5 deg (300 Hz range); no unity crossing (75 Hz range)
   * - startup
     - 0.71 ms
     - 2.32 ms
     - 1.03 ms
   * - gain_1hz_300, gain_1hz_75, gain_15hz_75
     - -0.38, -0.87, -0.91 dB
     - -0.23, -0.26, -0.28 dB
     - -8.92, -21.56, -22.77 dB
   * - offset_sigma, cm_sigma
     - 27.3 mV, 3.62 mV
     -
     - 9.74 mV, 2.74 mV

The attempt meets every row at ss_cold and every row at tt but thd_15hz,
and it brings cm_error and startup within their limits at ff_hot. The
common-mode error of about 9.6 mV at every corner is the cost of the
shortened halves: at L = 5.33 um they carry slightly more than 1.5 times the
current of an L = 8 um half, so the NMOS outputs sink about 1.1 nA more than
the PMOS outputs source at tt, which the common-mode loop absorbs
(``outnode``, schematic).

4 Attempt 3: minimum-width NMOS halves
======================================

On top of attempt 2 every NMOS half is drawn at the minimum width of
0.42 um, at the same W/L (L = 2.67 um for the reference halves and 1.78 um
for the output halves), which cuts the junction of each output p-well about
in half.

The figures of attempt 3 are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - function (60 Hz gain)
     - -0.31 dB
     - -0.24 dB
     - -6.51 dB
   * - f3db_ratio
     - 3.79
     - 3.73
     - 2.90
   * - thd_60hz
     - 0.63%
     - 0.68%
     - 3.60%
   * - thd_15hz
     - 1.28%
     - 0.72%
     - 1.56%
   * - cm_error
     - 14.9 mV
     - 11.0 mV
     - 10.5 mV
   * - gain_1hz_300, gain_1hz_75, gain_15hz_75
     - -0.28, -0.55, -0.58 dB
     - -0.21, -0.22, -0.26 dB
     - -5.78, -17.83, -19.42 dB
   * - offset_sigma, cm_sigma
     - 69.2 mV, 9.16 mV
     -
     - 31.3 mV, 6.80 mV

The hot-corner figures improve, but none of the missed rows is met, THD at
15 Hz at tt is still 1.28%, and the offset sigma at tt rises from 27.3 mV to
69.2 mV against its 30 mV limit, because a 1.1 um2 half matches about three
times worse than a 10 um2 one. Attempt 3 was not kept.

5 Best figures
==============

The best figure of each row still missed is listed below, with the attempt
that gave it. Attempt 2 is the design as built.

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Attempt
     - Figure as built
   * - function (ff_hot)
     - -6.51 dB
     - 3
     - -9.33 dB
   * - f3db_ratio (ff_hot)
     - 2.90
     - 3
     - 2.42
   * - thd_60hz (ff_hot)
     - 3.29%
     - 2
     - 3.29%
   * - thd_15hz (tt, ff_hot)
     - 1.28%, 1.56%
     - 3
     - 1.63%, 1.80%
   * - cm_stability (ff_hot)
     - no unity crossing in the 75 Hz range
     - 1 to 3
     - no unity crossing
   * - gain_1hz_300, gain_1hz_75, gain_15hz_75 (ff_hot)
     - -5.78, -17.83, -19.42 dB
     - 3
     - -8.92, -21.56, -22.77 dB
