===============================
Attempts: junction rows at 70 C
===============================

-----------------------------------------------------
Attempt 1: replica junctions on the NMOS references
-----------------------------------------------------

1 Change
========

Each OTA gains two off NMOS devices, one in each sense p-well, whose source
and drain are both the mid node of the reference mirror that drives the
well's own output upward: d1's reference (m3) for senp and d2's (m5) for
senn. Their gates are on vss, so their channels carry nothing and only their
junctions act. The lines added to ``circuits/ota.sp`` are:

.. code-block:: spice

   xm3r    m3   vss  m3   senp sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
   xm5r    m5   vss  m5   senn sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1

The replica's current enters the reference and leaves both outputs of its
mirror about 3.5 times larger (0.87 of it acts as reference current at the
mid node's 60 mV, and the output mirrors have gain 4), which pushes its own
output up and the other down. The width, 1.26 um, is the one at which the
output conductance at tt and 70 C just turns negative.

2 Runs
======

Every figure in section 3 comes from ``review/junctions_70c.sh`` at commit
d282aeb, schematic OTA in both positions, with the figures of the design as
built from the same script beside them.

3 Figures
=========

The output conductance at tt and 70 C falls from 20.7 nS per side to
-1.6 nS (``outnode``, 300 Hz range). The figures of the filter are listed
below, as built and with the replicas.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 13 13

   * - Corner
     - thd_60hz
     - thd_15hz
     - f3db_ratio
     - gain_1hz_300
     - gain_1hz_75
     - gain_15hz_75
   * - tt
     - 0.42, 0.32%
     - 0.79, 0.63%
     - 3.80, 3.70
     - -0.29, -0.17 dB
     - -0.59, 0.02 dB
     - -0.66, -0.01 dB
   * - ff_hot
     - 1.98, 7.95%
     - 0.54, 10.48%
     - 2.84, 4.70
     - -5.68, 1.08 dB
     - -16.91, -2.02 dB
     - -17.87, -2.15 dB
   * - tt_hot_low_vdd
     - 1.65, 1.66%
     - 1.84, 6.42%
     - 4.22, 3.99
     - -2.10, -0.16 dB
     - -5.34, 0.68 dB
     - -5.56, 0.40 dB
   * - tt_hot_high_vdd
     - 2.38, 7.42%
     - 2.05, 11.64%
     - 3.09, 4.18
     - -5.66, 0.82 dB
     - -13.60, -1.49 dB
     - -13.57, -1.00 dB
   * - ss_hot_low_vdd
     - 1.70, 1.61%
     - 2.15, 5.91%
     - 4.00, 4.02
     - -2.43, -0.49 dB
     - -5.42, 0.32 dB
     - -5.08, 0.13 dB
   * - ss_hot_high_vdd
     - 2.63, 6.91%
     - 2.41, 10.77%
     - 3.05, 4.06
     - -5.95, 0.54 dB
     - -13.74, -2.17 dB
     - -13.15, -1.70 dB
   * - ff_hot_low_vdd
     - 1.67, 1.86%
     - 1.13, 5.22%
     - 4.47, 4.89
     - -1.80, 0.18 dB
     - -8.44, -0.17 dB
     - -9.68, -1.26 dB
   * - ff_hot_rc_high
     - 2.00, 7.86%
     - 0.62, 10.09%
     - 2.69, 4.63
     - -5.67, 1.07 dB
     - -16.92, -2.02 dB
     - -17.67, -2.20 dB
   * - ss_hot_rc_low
     - 2.66, 6.98%
     - 2.42, 10.98%
     - 3.09, 4.09
     - -5.98, 0.54 dB
     - -13.77, -2.18 dB
     - -13.25, -1.68 dB

4 Outcome
=========

The gains come back within about 2 dB at every corner at 70 C, the range
ratio is met at tt and ss at both supplies, and THD at 15 Hz at tt 27 C
falls to 0.63%. THD at 60 Hz and 15 Hz rises at every corner at 70 C, to
11.6% at tt and 0.66 V, and THD at 15 Hz at ff_hot rises from 0.54% to
10.48%, so a row met at a sign-off corner would be missed. The replicas'
current is compressed at the signal's peaks ("Attempts: junction rows at
70 C", section 1) while the halves' current is not, so the residual grows
with the restored output. Not kept.
