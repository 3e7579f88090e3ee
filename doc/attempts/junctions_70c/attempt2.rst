===============================
Attempts: junction rows at 70 C
===============================

-------------------------------------
Attempt 2: weaker replica junctions
-------------------------------------

1 Change
========

The replicas of attempt 1 are made weaker, so that part of the output
conductance stays and the output at 70 C is restored only in part, in the
hope that THD at 15 Hz at ff_hot stays within its limit. Three strengths
were run: W = 0.84 um and 0.42 um, the smallest diffusion the kit's
nfet_01v8_lvt allows (as = ad = 0.29 W, ps = pd = 2 W + 0.58 um), and, as a
what-if that cannot be drawn, the 0.42 um device with the junction of a
0.15 um diffusion (as = ad = 0.0435 um2, ps = pd = 0.88 um).

2 Runs
======

Every figure in section 3 comes from ``review/junctions_70c.sh`` at commit
d282aeb, schematic OTA in both positions.

3 Figures
=========

The output conductance at tt and 70 C is 4.3, 10.4 and 16.1 nS per side for
W = 0.84 um, 0.42 um and the what-if, against 20.7 nS as built
(``outnode``, 300 Hz range). The figures of the filter are listed below,
with those of the three strengths in that order.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 13 13

   * - Corner
     - thd_60hz (%)
     - thd_15hz (%)
     - f3db_ratio
     - gain_1hz_300 (dB)
     - gain_1hz_75 (dB)
     - gain_15hz_75 (dB)
   * - tt
     - 0.34, 0.37, 0.39
     - 0.62, 0.65, 0.72
     - 3.73, 3.76, 3.78
     - -0.20, -0.23, -0.27
     - -0.14, -0.31, -0.47
     - -0.18, -0.36, -0.52
   * - ff_hot
     - 5.72, 3.90, 2.63
     - 6.12, 2.67, 0.70
     - 4.37, 3.72, 3.19
     - -0.39, -2.21, -4.10
     - -5.84, -9.96, -13.81
     - -6.32, -10.68, -14.68
   * - tt_hot_low_vdd
     - 1.57, 1.55, 1.59
     - 4.68, 3.28, 2.32
     - 4.28, 4.40, 4.34
     - -0.66, -1.18, -1.69
     - -0.71, -2.34, -3.98
     - -1.04, -2.65, -4.24
   * - tt_hot_high_vdd
     - 5.53, 4.00, 2.94
     - 8.08, 5.19, 3.18
     - 4.03, 3.66, 3.33
     - -0.61, -2.37, -4.17
     - -4.57, -7.96, -11.12
     - -4.33, -7.84, -11.06
   * - ss_hot_low_vdd
     - 1.57, 1.59, 1.64
     - 4.51, 3.37, 2.58
     - 4.21, 4.22, 4.14
     - -0.99, -1.51, -2.02
     - -1.03, -2.62, -4.14
     - -1.15, -2.57, -3.94
   * - ss_hot_high_vdd
     - 5.32, 4.03, 3.13
     - 7.71, 5.22, 3.45
     - 3.85, 3.53, 3.25
     - -0.96, -2.72, -4.49
     - -5.18, -8.42, -11.40
     - -4.76, -7.94, -10.86
   * - ff_hot_low_vdd
     - 1.70, 1.63, 1.63
     - 3.18, 1.67, 1.09
     - 5.17, 5.08, 4.78
     - -0.32, -0.86, -1.38
     - -2.15, -4.39, -6.60
     - -3.33, -5.60, -7.83
   * - ff_hot_rc_high
     - 5.55, 3.74, 2.55
     - 5.89, 2.61, 0.79
     - 4.21, 3.55, 3.03
     - -0.39, -2.21, -4.09
     - -5.84, -9.97, -13.83
     - -6.30, -10.57, -14.51
   * - ss_hot_rc_low
     - 5.42, 4.13, 3.20
     - 7.87, 5.32, 3.49
     - 3.89, 3.57, 3.29
     - -0.96, -2.74, -4.52
     - -5.21, -8.44, -11.43
     - -4.77, -7.99, -10.94

4 Outcome
=========

Every step of gain costs THD. THD at 15 Hz at ff_hot is above its limit at
both drawable widths (6.12% and 2.67%), and only the what-if keeps it
(0.70%), where the 1 Hz gain of the 75 Hz range is still -13.8 dB at ff_hot
and -4.0 dB at tt, 0.54 V and 70 C. At every strength THD at 15 Hz at 70 C
is higher than as built at every corner but ff_hot_low_vdd, and no row
missed as built is met at any corner without another row missed at more.
Not kept.
