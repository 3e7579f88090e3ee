================================
Attempts: pseudo-resistor corner
================================

The row pseudo_corner holds the corner of each input capacitor with its own
pseudo-resistor below 0.1 Hz. The ``pseudo`` bench reads each
pseudo-resistor's conductance as the real part of its middle well's
admittance at 10 Hz and prints an upper bound of the corner. Every figure
below comes from ``signoff sim`` with the extracted OTA in both positions.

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

Attempt 1 is the design as built: legs of W = 40 um and L = 0.5 um. Attempts
2 and 3 narrow every leg, in the OTA and in the neutralising dividers, to
10 um and to 1.5 um, on the design of attempt 2 of "Attempts: junction rows
at the hot corner".

The figures of the three attempts are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 1 (W = 40 um)
     - Attempt 2 (W = 10 um)
     - Attempt 3 (W = 1.5 um)
   * - pseudo corner, tt / ss_cold / ff_hot
     - 0.026 / 0.0015 / 3.13 Hz
     - 0.0071 / 0.0022 / 0.95 Hz
     - 0.0017 / 0.0011 / 0.33 Hz
   * - bulk DC against VCM, tt
     - +15 to +18 mV
     - +27 to +29 mV
     - +39 to +40 mV
   * - bulk DC against VCM, ss_cold
     - +64 to +65 mV
     - +91 to +93 mV
     - +125 to +126 mV
   * - bulk DC against VCM, ff_hot
     - -16 to -14 mV
     - -41 to -40 mV
     - -70 mV
   * - f3db_ratio, tt / ss_cold
     - 3.85 / 3.73
     - 3.84 / 3.72
     - 3.82 / 3.64 (missed)
   * - loop_peaking, ff_hot
     - 0 dB
     - 1.43 dB (missed)
     - 2.42 dB (missed)
   * - offset_sigma, tt (30 samples)
     - 27.3 mV
     - 44.8 mV (missed)
     - 108 mV (missed)
   * - offset sigma, ff_hot (30 samples)
     - 9.7 mV
     - 13.9 mV
     - 22.1 mV

Neither narrower leg meets 0.1 Hz at ff_hot, and both miss the offset sigma
at tt. Attempt 1 is kept, and pseudo_corner stays listed at 3.13 Hz at ff_hot
(best 0.33 Hz, attempt 3).
