================================
Attempts: pseudo-resistor corner
================================

The row pseudo_corner holds the corner of each input capacitor with its own
pseudo-resistor below 0.1 Hz. The ``pseudo`` bench reads each
pseudo-resistor's conductance as the real part of its middle well's
admittance at 10 Hz and prints an upper bound of the corner. Each attempt has
a record of its own beside this one, and signoff reads those three for the
row. Every figure comes from ``signoff sim`` with the extracted OTA in both
positions.

1 Analysis
==========

Each leg of the pseudo-resistor is a cut-off pfet_01v8 whose p+ junctions
carry its small-signal current, so its resistance falls about a hundred
times from tt to ff_hot (0.64 pS to 66 pS for one 40 um leg). Meeting 0.1 Hz
at ff_hot with 2 pF needs about 0.8 Tohm there, which is about 100 Tohm at
tt and several Pohm at ss_cold. The input bulk, however, must be held at the
mean of its two inputs by the pseudo-resistors against the pair's own p+
junctions in the same well and the well's diode to the substrate. A weaker
pseudo-resistor leaves the bulk's DC to those junctions, so the bulks drift
from VCM, the DC loop of the filter loses gain, and every mirror error
reaches the output larger. The leg's end sidewalls also keep a floor under
its conductance, so narrowing alone does not reach 0.1 Hz at ff_hot. The row
is out of reach with a junction pseudo-resistor that also meets the offset
row, and stays listed with its best figure.

2 Attempts
==========

The three attempts are listed below with their main figures.

.. list-table::
   :header-rows: 1
   :widths: 34 20 16 14 16

   * - Attempt
     - pseudo corner, ff_hot
     - offset_sigma, tt
     - loop_peaking, ff_hot
     - Outcome
   * - "Attempt 1: legs of 40 um, as built"
     - 3.13 Hz
     - 27.3 mV
     - 0 dB
     - kept
   * - "Attempt 2: legs narrowed to 10 um"
     - 0.95 Hz
     - 44.8 mV (missed)
     - 1.43 dB (missed)
     - not kept
   * - "Attempt 3: legs narrowed to 1.5 um"
     - 0.33 Hz
     - 108 mV (missed)
     - 2.42 dB (missed)
     - not kept

Neither narrower leg meets 0.1 Hz at ff_hot, and both miss the offset sigma
at tt.

3 Best figure
=============

Attempt 1 is kept, and pseudo_corner stays listed at 3.13 Hz at ff_hot. The
best figure, 0.33 Hz at ff_hot, comes from attempt 3, which misses the offset
sigma at tt (108 mV), the range ratio at ss_cold (3.64) and the loop peaking
at ff_hot (2.42 dB).
