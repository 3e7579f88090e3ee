================================
Attempts: pseudo-resistor corner
================================

----------------------------------
Attempt 1: legs of 40 um, as built
----------------------------------

1 Change
========

Attempt 1 is the design as built, with no change. Every leg of the
pseudo-resistors is W = 40 um and L = 0.5 um.

2 Runs
======

Every figure in section 3 comes from ``signoff sim`` on
``signoff/lowpass.toml`` with the extracted OTA in both positions. The
mismatch figures are sigmas over the 30 fixed seeds.

3 Figures
=========

The figures of attempt 1 are listed below with the bench of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Attempt 1 (W = 40 um)
   * - pseudo corner, tt / ss_cold / ff_hot
     - ``pseudo``
     - 0.026 / 0.0015 / 3.13 Hz
   * - bulk DC against VCM, tt
     - ``pseudo``
     - +15 to +18 mV
   * - bulk DC against VCM, ss_cold
     - ``pseudo``
     - +64 to +65 mV
   * - bulk DC against VCM, ff_hot
     - ``pseudo``
     - -16 to -14 mV
   * - f3db_ratio, tt / ss_cold
     - ``ac``
     - 3.85 / 3.73
   * - loop_peaking, ff_hot
     - ``ac``
     - 0 dB
   * - offset_sigma, tt (30 samples)
     - ``mismatch``
     - 27.3 mV
   * - offset sigma, ff_hot (30 samples)
     - ``mismatch``
     - 9.7 mV

The record gives no f3db_ratio at ff_hot and no loop_peaking at tt or
ss_cold for this attempt.
