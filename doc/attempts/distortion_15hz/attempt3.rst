=============================
Attempts: distortion at 15 Hz
=============================

-------------------------------------
Attempt 3: minimum-width NMOS halves
-------------------------------------

1 Change
========

This attempt is "Attempt 3: minimum-width NMOS halves" of "Attempts:
junction rows at the hot corner", whose section 1 gives the change and
section 3 its figures. On top of attempt 2 every NMOS half is drawn at the
minimum width of 0.42 um, at the same W/L, which cuts the junction of each
output p-well about in half. The offset sigma at tt rose to 69.2 mV against
its 30 mV limit, so the attempt was not kept.

2 THD at 15 Hz
==============

The THD at 15 Hz figures that the records give for attempt 3 are listed
below.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - ``thd15``, extracted
     - 1.28%
     - 0.72%
     - 1.56%

The records give no schematic figure for this attempt.
