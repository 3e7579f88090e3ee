=========================================
Attempts: junction rows at the hot corner
=========================================

--------------------------------------
Attempt 1: the first landing, as drawn
--------------------------------------

1 Change
========

This is the design as first landed, with no change yet. The output halves
are 1.26 x 8 um (NMOS) and 1.26 x 3 um (PMOS), four to each output p-well or
n-well, with an output mirror gain of 2, and C1 is 34 pF and C2 10 pF per
side.

2 Runs
======

On the first landing's schematic, whose halves carried no sidewall junction,
the ff_hot figures were function -4.99 dB, ratio 3.17, THD 1.20% at 60 Hz
and 2.11% at 15 Hz, and cm_error 25.09 mV. The figures in section 3 are
those of the same design drawn and extracted, with the well diodes. They
come from ``signoff sim`` on ``signoff/lowpass.toml``, one run per bench and
corner, with the extracted OTA in both positions and the bias block as
schematic. The mismatch rows use the 30 fixed seeds at tt and at ff_hot.

3 Figures
=========

The figures of attempt 1, drawn and extracted, are listed below with the
bench of each row.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - function (60 Hz gain)
     - ``function``
     - -0.42 dB
     - no operating point
     - -10.94 dB
   * - f3db_ratio
     - ``ac``
     - 3.86
     - 3.73
     - 2.16
   * - thd_60hz
     - ``thd60``
     - 0.92%
     - 0.78%
     - 3.53%
   * - thd_15hz
     - ``thd15``
     - 2.09%
     - 0.83%
     - 1.72%
   * - cm_error
     - ``cm``
     - 0.15 mV
     - 1.98 mV
     - 19.25 mV
   * - gain_1hz_300, gain_1hz_75, gain_15hz_75
     - ``ac``
     - -0.41, -0.96, -1.001 dB
     - -0.23, -0.26, -0.27 dB
     - -10.77, -24.64, -25.67 dB
   * - offset_sigma, cm_sigma
     - ``mismatch``
     - 30.8 mV, 4.47 mV
     -
     - 8.36 mV, 2.94 mV

The attempt also misses two rows at tt, thd_15hz and gain_15hz_75 ("Failures",
section 12). The record gives no figure of this attempt for function_typ or
startup, and none for cm_stability beyond the missing unity crossing of the
75 Hz range at ff_hot ("Attempts: junction rows at the hot corner",
section 3).
