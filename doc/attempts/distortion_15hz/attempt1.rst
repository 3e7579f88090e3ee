=============================
Attempts: distortion at 15 Hz
=============================

--------------------------------------
Attempt 1: the first landing, as drawn
--------------------------------------

1 Change
========

This attempt is "Attempt 1: the first landing, as drawn" of "Attempts:
junction rows at the hot corner", whose section 1 gives the design, section 2
the runs and section 3 the figures. It is the design as first landed, with
no change. The output halves are 1.26 x 8 um (NMOS) and 1.26 x 3 um (PMOS),
four to each output p-well or n-well, with an output mirror gain of 2.

2 THD at 15 Hz
==============

The THD at 15 Hz figures that the records give for attempt 1 are listed
below.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - ``thd15``, extracted with the well diodes
     - 2.09%
     - 0.83%
     - 1.72%
   * - ``thd15``, the first landing's schematic, whose halves carried no
       sidewall junction
     - 0.64%
     - not given
     - 2.11%

The tt figure on the schematic comes from "Failures", section 12, and the
ff_hot figure from section 2 of the hot-corner record of this attempt. The
records give no figure on that schematic at ss_cold.
