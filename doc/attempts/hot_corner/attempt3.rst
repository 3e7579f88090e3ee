=========================================
Attempts: junction rows at the hot corner
=========================================

-------------------------------------
Attempt 3: minimum-width NMOS halves
-------------------------------------

1 Change
========

On top of attempt 2 every NMOS half is drawn at the minimum width of
0.42 um, at the same W/L (L = 2.67 um for the reference halves and 1.78 um
for the output halves), which cuts the junction of each output p-well about
in half.

2 Runs
======

Every figure in section 3 comes from ``signoff sim`` on
``signoff/lowpass.toml``, one run per bench and corner, with the extracted
OTA in both positions and the bias block as schematic. The mismatch rows use
the 30 fixed seeds at tt and at ff_hot.

3 Figures
=========

The figures of attempt 3 are listed below with the bench of each row.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - function (60 Hz gain)
     - ``function``
     - -0.31 dB
     - -0.24 dB
     - -6.51 dB
   * - f3db_ratio
     - ``ac``
     - 3.79
     - 3.73
     - 2.90
   * - thd_60hz
     - ``thd60``
     - 0.63%
     - 0.68%
     - 3.60%
   * - thd_15hz
     - ``thd15``
     - 1.28%
     - 0.72%
     - 1.56%
   * - cm_error
     - ``cm``
     - 14.9 mV
     - 11.0 mV
     - 10.5 mV
   * - gain_1hz_300, gain_1hz_75, gain_15hz_75
     - ``ac``
     - -0.28, -0.55, -0.58 dB
     - -0.21, -0.22, -0.26 dB
     - -5.78, -17.83, -19.42 dB
   * - offset_sigma, cm_sigma
     - ``mismatch``
     - 69.2 mV, 9.16 mV
     -
     - 31.3 mV, 6.80 mV

The hot-corner figures improve, but none of the missed rows is met, THD at
15 Hz at tt is still 1.28%, and the offset sigma at tt rises from 27.3 mV to
69.2 mV against its 30 mV limit, because a 1.1 um2 half matches about three
times worse than a 10 um2 one. Attempt 3 was not kept.

The record gives no figure of this attempt for function_typ, startup or
power, and none for cm_stability beyond the missing unity crossing of the
75 Hz range at ff_hot ("Attempts: junction rows at the hot corner",
section 3).
