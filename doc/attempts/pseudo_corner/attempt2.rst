================================
Attempts: pseudo-resistor corner
================================

---------------------------------
Attempt 2: legs narrowed to 10 um
---------------------------------

1 Change
========

Every leg of the pseudo-resistors, in the OTA and in the neutralising
dividers, is narrowed from 40 um to 10 um, to raise its resistance towards
the 0.8 Tohm that 0.1 Hz at ff_hot needs ("Attempts: pseudo-resistor
corner", section 1). The rest is the design of "Attempt 2: output gain
without more junction" of "Attempts: junction rows at the hot corner".

2 Runs
======

Every figure in section 3 comes from ``signoff sim`` on
``signoff/lowpass.toml`` with the extracted OTA in both positions. The
mismatch figures are sigmas over the 30 fixed seeds.

3 Figures
=========

The figures of attempt 2 are listed below with the bench of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Attempt 2 (W = 10 um)
   * - pseudo corner, tt / ss_cold / ff_hot
     - ``pseudo``
     - 0.0071 / 0.0022 / 0.95 Hz
   * - bulk DC against VCM, tt
     - ``pseudo``
     - +27 to +29 mV
   * - bulk DC against VCM, ss_cold
     - ``pseudo``
     - +91 to +93 mV
   * - bulk DC against VCM, ff_hot
     - ``pseudo``
     - -41 to -40 mV
   * - f3db_ratio, tt / ss_cold
     - ``ac``
     - 3.84 / 3.72
   * - loop_peaking, ff_hot
     - ``ac``
     - 1.43 dB (missed)
   * - offset_sigma, tt (30 samples)
     - ``mismatch``
     - 44.8 mV (missed)
   * - offset sigma, ff_hot (30 samples)
     - ``mismatch``
     - 13.9 mV

The corner at ff_hot falls to 0.95 Hz and misses 0.1 Hz, while the bulks
drift further from VCM and the offset sigma at tt and the loop peaking at
ff_hot are missed. Attempt 2 was not kept. The record gives no f3db_ratio at
ff_hot and no loop_peaking at tt or ss_cold for this attempt, and it does
not state the legs' length.
