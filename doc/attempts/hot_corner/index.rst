=========================================
Attempts: junction rows at the hot corner
=========================================

The rows below are missed at ff_hot (process ff, 0.66 V, 70 C). Each attempt
has a record of its own beside this one, and signoff reads those three for
the rows that the lock marks out of reach. Every figure comes from
``signoff sim`` on ``signoff/lowpass.toml``, one run per bench and corner,
with the extracted OTA in both positions and the bias block as schematic,
unless a row says otherwise. The mismatch rows use the 30 fixed seeds at tt
and at ff_hot.

1 Analysis
==========

Each NMOS CMFB half on an output sits in a p-well that is the output itself,
so its n+ source and drain are forward biased by about VDD/2. At 70 C the
current of such a junction is about 80 times that at 27 C, while the OTA's
transconductance falls as 1/T. In the design as now built (attempt 2) the
halves on one output carry 24 pA at tt and 1.93 nA at ff_hot, and one OTA's
output conductance is 2.2 nS per side at tt and 59 nS at ff_hot (``outnode``
bench, schematic with the drawn junction areas). Against a transconductance
of about 64 nS per input in the 300 Hz range and a quarter of it in the 75 Hz
range, both integrators become lossy. The passband gain falls, the 75 Hz
range falls further, so the ratio of the two -3 dB frequencies drops, the
exponential junction current adds third harmonic, and the common-mode loop of
the 75 Hz range has no gain left to cross unity.

The specification puts the bulks of the NMOS halves on the outputs, so each
output carries the halves of both output mirrors, at least two. One minimum
half (W = 0.42 um, both diffusions shared) with its bulk at VDD/2 conducts
0.32 nA and 8.4 nS at ff_hot, against 4 pA and 0.3 nS at tt (``kit_half``
bench). Two of them load each output with at least 17 nS, against at most
about 22 nS of transconductance in the 75 Hz range at the 100 nW power limit,
so the 75 Hz range keeps a loss of several dB whatever the sizing. Narrowing
the halves also multiplies their threshold mismatch, and attempt 3 shows the
offset sigma rising to 69 mV. The gain, function, ratio and THD rows at
ff_hot are therefore out of reach with this topology, and stay listed with
their best figures.

2 Attempts
==========

The three attempts are listed below with their main figures at ff_hot and
the offset sigma at tt, all extracted.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 8 22 10 16

   * - Attempt
     - function
     - f3db_ratio
     - thd_60hz
     - gain_1hz_300, gain_1hz_75, gain_15hz_75
     - offset_sigma, tt
     - Outcome
   * - "Attempt 1: the first landing, as drawn"
     - -10.94 dB
     - 2.16
     - 3.53%
     - -10.77, -24.64, -25.67 dB
     - 30.8 mV
     - replaced by attempt 2
   * - "Attempt 2: output gain without more junction"
     - -9.33 dB
     - 2.42
     - 3.29%
     - -8.92, -21.56, -22.77 dB
     - 27.3 mV
     - the design as built
   * - "Attempt 3: minimum-width NMOS halves"
     - -6.51 dB
     - 2.90
     - 3.60%
     - -5.78, -17.83, -19.42 dB
     - 69.2 mV
     - not kept

3 Best figures
==============

Since these three attempts the OTA was changed twice more, by attempts 4
and 5 of "Attempts: distortion at 15 Hz", and the design as built is that
of attempt 5. The best figure of each row still missed is listed below, with
the attempt that gave it, against the figure as built (``signoff run
signoff/lowpass.toml``, ff_hot, extracted, commit a690cb2). THD at 15 Hz,
missed after these attempts, is met at the three sign-off corners and
missed above 31.3 C at tt (datasheet, section 5), and at 70 C at most
crossings ("Attempts: junction rows at 70 C").

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
     - Attempt
     - Figure as built
   * - function (ff_hot)
     - -6.51 dB
     - 3
     - -6.52 dB
   * - f3db_ratio (ff_hot)
     - 2.90
     - 3
     - 2.87
   * - thd_60hz (ff_hot)
     - 1.71%
     - 5 of "Attempts: distortion at 15 Hz"
     - 1.71%
   * - cm_stability (ff_hot)
     - no unity crossing in the 75 Hz range
     - every attempt
     - no unity crossing (-6.0 dB at 0.1 Hz)
   * - gain_1hz_300 (ff_hot)
     - -5.78 dB
     - 3
     - -6.00 dB
   * - gain_1hz_75, gain_15hz_75 (ff_hot)
     - -17.45, -18.72 dB
     - 5 of "Attempts: distortion at 15 Hz"
     - -17.45, -18.72 dB
