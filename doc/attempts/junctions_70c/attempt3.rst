===============================
Attempts: junction rows at 70 C
===============================

-------------------------------------------------------
Attempt 3: replica junctions on the PMOS references
-------------------------------------------------------

1 Change
========

The replicas are PMOS instead, off devices (gate on vdd) with source and
drain on the mid node of a PMOS reference mirror, in the sense n-well of the
other output: t1's reference (m13) in senn and t2's (m15) in senp. A p+
strip on an output n-well is forward biased by VDD minus the output, so its
current draws more from the reference as that output falls, which raises
the opposite output's source current. The PMOS junction is weaker per width
and carries more of the n-wells' third harmonic ("Attempts: distortion at
15 Hz", attempt 5), so two widths were run, 1.26 um and 2.52 um. The lines
added to ``circuits/ota.sp`` at 1.26 um are:

.. code-block:: spice

   xm13r   m13  vdd  m13  senn sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
   xm15r   m15  vdd  m15  senp sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1

2 Runs
======

Every figure in section 3 comes from ``review/junctions_70c.sh`` at commit
d282aeb, schematic OTA in both positions.

3 Figures
=========

The output conductance at tt and 70 C is 21.5 nS and 22.1 nS per side at
1.26 um and 2.52 um, against 20.7 nS as built (``outnode``, 300 Hz range),
so the replicas load the outputs more than they cancel. The figures of the
filter are listed below for the two widths in that order.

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
     - 0.47, 0.50
     - 0.99, 1.12
     - 3.80, 3.80
     - -0.29, -0.29
     - -0.60, -0.61
     - -0.67, -0.67
   * - ff_hot
     - 2.72, 3.07
     - 0.48, 0.66
     - 2.72, 2.65
     - -5.98, -6.18
     - -17.96, -18.61
     - -19.00, -19.68
   * - tt_hot_low_vdd
     - 1.92, 2.09
     - 2.48, 2.80
     - 4.20, 4.19
     - -2.15, -2.19
     - -5.58, -5.73
     - -5.80, -5.96
   * - tt_hot_high_vdd
     - 3.12, 3.45
     - 2.27, 2.23
     - 2.91, 2.81
     - -6.03, -6.26
     - -15.29, -16.24
     - -15.39, -16.40
   * - ss_hot_low_vdd
     - 2.00, 2.17
     - 2.83, 3.15
     - 3.97, 3.93
     - -2.50, -2.54
     - -5.70, -5.93
     - -5.34, -5.53
   * - ss_hot_high_vdd
     - 3.37, 3.68
     - 2.50, 2.41
     - 2.86, 2.76
     - -6.39, -6.67
     - -15.57, -16.56
     - -15.08, -16.14
   * - ff_hot_low_vdd
     - 1.91, 2.06
     - 0.98, 1.00
     - 4.45, 4.44
     - -1.84, -1.86
     - -8.58, -8.67
     - -9.83, -9.92
   * - ff_hot_rc_high
     - 2.65, 2.97
     - 0.55, 0.70
     - 2.57, 2.50
     - -5.97, -6.17
     - -17.98, -18.62
     - -18.78, -19.46
   * - ss_hot_rc_low
     - 3.44, 3.76
     - 2.51, 2.41
     - 2.90, 2.81
     - -6.42, -6.71
     - -15.60, -16.59
     - -15.20, -16.26

4 Outcome
=========

The output conductance does not fall, every gain at 70 C falls further, and
THD at 15 Hz at tt and 27 C rises to 0.99% and 1.12%, against 0.79% as
built, the second above its limit. The
PMOS mirrors' mid nodes sit only 1.5 to 2.8 mV below VDD at tt and 70 C
(``ota_op``, tt, 70 C, schematic), so less than a tenth of the replica's current acts
as reference current, and the t1 and t2 mirrors drive one output each. The
replica therefore loads its own output more than it pushes the other, while
its p+ strips add third harmonic. Not kept.
