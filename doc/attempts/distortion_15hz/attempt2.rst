=============================
Attempts: distortion at 15 Hz
=============================

--------------------------------------------
Attempt 2: output gain without more junction
--------------------------------------------

1 Change
========

This attempt is "Attempt 2: output gain without more junction" of
"Attempts: junction rows at the hot corner", whose section 1 gives the change
and section 3 its figures. The output mirrors' gain rises from 2 to 3 by a
third NMOS and PMOS top, while each NMOS output mirror keeps the four halves
of two units, shortened to L = 5.33 um. C1 rises to 48 pF and C2 to 16 pF
per side to hold the cutoff. The transconductance rises by half against the
same junction current. This design was drawn and is the base of "Attempt 4:
the redrawn OTA".

2 THD at 15 Hz
==============

The THD at 15 Hz figures that the records give for attempt 2 are listed
below.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - ``thd15``, extracted
     - 1.63%
     - 0.78%
     - 1.80%
   * - ``thd15``, schematic
     - 1.58%
     - not given
     - not given
   * - ``thd15``, schematic with the sense pins buffered (run "R17" of
       ``review/run.sh``)
     - 0.94%
     - not given
     - not given

The schematic figures are those of the landed design in "Attempts:
distortion at 15 Hz", section 1, and variant 1 in "Attempt 4: the redrawn
OTA", section 2. The records give no schematic figure at ss_cold or ff_hot.
