================================
Attempts: pseudo-resistor corner
================================

----------------------------------
Attempt 3: legs narrowed to 1.5 um
----------------------------------

1 Change
========

Every leg of the pseudo-resistors, in the OTA and in the neutralising
dividers, is narrowed from 40 um to 1.5 um, to raise its resistance further
towards the 0.8 Tohm that 0.1 Hz at ff_hot needs ("Attempts:
pseudo-resistor corner", section 1). The rest is the design of "Attempt 2:
output gain without more junction" of "Attempts: junction rows at the hot
corner".

2 Runs
======

Every figure in section 3 comes from ``signoff sim`` on
``signoff/lowpass.toml`` with the extracted OTA in both positions. The
mismatch figures are sigmas over the 30 fixed seeds.

3 Figures
=========

The figures of attempt 3 are listed below with the bench of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Attempt 3 (W = 1.5 um)
   * - pseudo corner, tt / ss_cold / ff_hot
     - ``pseudo``
     - 0.0017 / 0.0011 / 0.33 Hz
   * - bulk DC against VCM, tt
     - ``pseudo``
     - +39 to +40 mV
   * - bulk DC against VCM, ss_cold
     - ``pseudo``
     - +125 to +126 mV
   * - bulk DC against VCM, ff_hot
     - ``pseudo``
     - -70 mV
   * - f3db_ratio, tt / ss_cold
     - ``ac``
     - 3.82 / 3.64 (missed)
   * - loop_peaking, ff_hot
     - ``ac``
     - 2.42 dB (missed)
   * - offset_sigma, tt (30 samples)
     - ``mismatch``
     - 108 mV (missed)
   * - offset sigma, ff_hot (30 samples)
     - ``mismatch``
     - 22.1 mV

The corner at ff_hot falls to 0.33 Hz, the lowest of the three attempts, and
still misses 0.1 Hz. The offset sigma at tt, the range ratio at ss_cold and
the loop peaking at ff_hot are missed. Attempt 3 was not kept. The record
gives no f3db_ratio at ff_hot and no loop_peaking at tt or ss_cold for this
attempt, and it does not state the legs' length.
