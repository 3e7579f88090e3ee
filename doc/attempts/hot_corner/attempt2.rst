=========================================
Attempts: junction rows at the hot corner
=========================================

--------------------------------------------
Attempt 2: output gain without more junction
--------------------------------------------

1 Change
========

The output mirrors' gain B rises from 2 to 3 by a third NMOS and PMOS top,
while each NMOS output mirror keeps the four halves of two units, shortened
to L = 5.33 um so that the bottom keeps its share of the stack. Each output
p-well therefore still carries four halves, and the transconductance rises by
half against the same junction current. C1 rises to 48 pF and C2 to 16 pF per
side to hold the cutoff. Power at tt rises from 66.5 nW to 78.1 nW. This is
the design as built.

2 Runs
======

Every figure in section 3 comes from ``signoff sim`` on
``signoff/lowpass.toml``, one run per bench and corner, with the extracted
OTA in both positions and the bias block as schematic. The mismatch rows use
the 30 fixed seeds at tt and at ff_hot. The mirror currents of section 3 come
from the ``outnode`` bench on the schematic.

3 Figures
=========

The figures of attempt 2 are listed below with the bench of each row.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - tt
     - ss_cold
     - ff_hot
   * - function (60 Hz gain)
     - ``function``
     - -0.40 dB
     - -0.25 dB
     - -9.33 dB
   * - function_typ (rejection)
     - ``function``
     - 39.7 dB
     - 41.5 dB
     - 30.4 dB
   * - f3db_ratio
     - ``ac``
     - 3.85
     - 3.73
     - 2.42
   * - thd_60hz
     - ``thd60``
     - 0.75%
     - 0.75%
     - 3.29%
   * - thd_15hz
     - ``thd15``
     - 1.63%
     - 0.78%
     - 1.80%
   * - cm_error
     - ``cm``
     - 9.58 mV
     - 9.13 mV
     - 9.98 mV
   * - cm_stability
     - ``cmloop``
     - 91.2 deg
     - 90.6 deg
     - 128.5 deg (300 Hz range); no unity crossing (75 Hz range)
   * - startup
     - ``startup``
     - 0.71 ms
     - 2.32 ms
     - 1.03 ms
   * - gain_1hz_300, gain_1hz_75, gain_15hz_75
     - ``ac``
     - -0.38, -0.87, -0.91 dB
     - -0.23, -0.26, -0.28 dB
     - -8.92, -21.56, -22.77 dB
   * - offset_sigma, cm_sigma
     - ``mismatch``
     - 27.3 mV, 3.62 mV
     -
     - 9.74 mV, 2.74 mV

The attempt meets every row at ss_cold and every row at tt but thd_15hz,
and it brings cm_error and startup within their limits at ff_hot. The
common-mode error of about 9.6 mV at every corner is the cost of the
shortened halves. At L = 5.33 um they carry slightly more than 1.5 times the
current of an L = 8 um half, so the NMOS outputs sink about 1.1 nA more than
the PMOS outputs source at tt, which the common-mode loop absorbs
(``outnode``, schematic).
