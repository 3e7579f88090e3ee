===============================
Attempts: junction rows at 70 C
===============================

The rows below are missed at 70 C at every process and supply, not only at
ff_hot: the gains at 1 Hz and 15 Hz, the passband gain of ``function``, THD
at 60 Hz and 15 Hz, and the range ratio at 0.66 V and at ff and 0.54 V.
"Corner crossings" lists every figure. Each attempt has a record of its own
beside this one. Unless a section says otherwise, every figure comes from
``review/junctions_70c.sh`` at commit d282aeb, which copies the sources for
each variant, runs ``signoff sim crossings/lowpass.toml ac thd60 thd15`` at
tt, ff_hot and the seven crossings at 70 C with the OTA's schematic in both
positions (``--schematic``), and the ``outnode`` bench at tt and 70 C in the
300 Hz range.

1 Analysis
==========

Each NMOS CMFB half on an output sits in a p-well that is the output itself,
so its n+ strips are forward biased by about VDD/2 ("Attempts: junction rows
at the hot corner", section 1). The current of such a junction about doubles
for every 8 C, and it depends on process far less than on temperature. At tt
and 0.60 V the NMOS halves on one output carry 21 pA at 27 C and 746 pA at
70 C, and one OTA's output conductance rises from 2.6 nS to 20.7 nS per side
(``signoff sim signoff/lowpass.toml outnode --corner tt --at temp=27,70
--schematic``, 300 Hz range; 1.2 and 20.0 nS with ``--at range_75=1``).
Against the OTA's transconductance, about 64 nS per input in the 300 Hz
range at 27 C and a quarter of it in the 75 Hz range ("Attempts: junction
rows at the hot corner", section 1), both integrators become lossy at 70 C
at tt and ss as at ff_hot.

The junction also limits the signal. With 100 mV on each output, the peak of
the thd rows, the junction's current at the positive peak is
exp(0.1 V / (1.29 x 29.6 mV)), about 14 times its value at VCM, so about
10 nA at tt, 0.60 V and 70 C (emission coefficient of the kit's
nfet_01v8_lvt). The output mirrors carry 5 nA in the 75 Hz range (gain 4 on
1.25 nA), so a full-scale tone can be carried linearly only where the
junction's current is cancelled to a few percent over that whole span.

The only lever at the cause, with the halves' bulks on the outputs, is to
cancel the junctions' current. The strips of the halves themselves cannot do
it. A strip's current that enters the mid node of the mirror sinking from
its own output comes back to that output only in part, and one that enters
the other output's mirror adds to the load ("Attempts: distortion at 15 Hz",
section 1). A replica junction in the same sense well, whose cathode is the
mid node of the reference mirror at d1 (senp) or d2 (senn), does reverse the
sign. In weak inversion a current I entering the mid node of a self-cascode
reference moves its outputs as a reference current of a I would, with ``a =
1 - exp(-V_mid / U_T)``, where V_mid is the mid node's voltage. The NMOS
mirrors' mid nodes sit near 60 mV at tt and 70 C (``signoff sim
signoff/lowpass.toml ota_op --corner tt --at temp=70 --schematic``, 65 mV in
the 300 Hz range and 60 mV in the 75 Hz range), so a is about 0.87, and with
the output mirrors' gain of 4 on both outputs a replica of about a sixth of
the halves' junction cancels the output conductance. The mid node's voltage
rises with the entering current, as ``U_T ln(1 + a I / I_ref)``, so at the
signal's peaks the replica's current is compressed where the halves' current
is not, and the cancellation fails exactly where the thd rows need it. The
PMOS mirrors' mid nodes sit 1.5 to 2.8 mV below VDD, so there a is below 0.1
and a PMOS replica loads its output more than it cancels.

An ideal cancellation bounds what any such circuit can reach. In the
diagnostic run of ``review/junctions_70c.sh`` each node of the filter gives
up half the difference of its OTA's two sense-well currents through ideal
sources, which cancels the wells' differential current and leaves their
common-mode current. THD at 60 Hz then falls to 0.21 to 0.39% at every
corner at 70 C. At 0.54 V and 70 C every ac and thd row is met at tt and ss,
and at ff all but the 1 Hz gain of the 75 Hz range, which the cancellation
overshoots to +1.98 dB. At 0.66 V and 70 C THD at 15 Hz stays at 2.26 to
2.98%, and the 15 Hz gain of the 75 Hz range rises 1.2 to 2.2 dB above
unity. What remains there is not the wells' differential current, so it
comes from their common-mode current, which at 0.66 V and the signal's peaks
is estimated at about 20 nA a well from the figures above, four times what
the 75 Hz range's output mirrors carry. At ff_hot the same cancellation
raises THD at 15 Hz from 0.54% to 2.30%, since the output no longer falls to
about an eighth of the input. THD at 15 Hz is met at ff_hot only because of
that fall, and a row met at a sign-off corner must stay met, so no
cancellation that restores the output at ff_hot can be adopted.

The rows below therefore stay missed at 70 C with the design as built, which
none of the three attempts replaced. They are listed in ``signoff/pending``
under keys beginning ``crossings.`` with their figures, and the ff_hot rows
under their own keys.

2 Attempts
==========

The three attempts are listed below with their output conductance at tt and
70 C and their figures at tt, 0.54 V and 70 C and at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 26 10 16 16 16 16

   * - Attempt
     - outnode, tt 70 C
     - thd_15hz, tt 27 C / tt 0.54 V 70 C / ff_hot
     - thd_60hz, tt 0.54 V 70 C / ff_hot
     - gain_1hz_75, tt 0.54 V 70 C / ff_hot
     - Outcome
   * - Design as built
     - 20.7 nS
     - 0.79 / 1.84 / 0.54%
     - 1.65 / 1.98%
     - -5.34 / -16.91 dB
     - kept
   * - "Attempt 1: replica junctions on the NMOS references"
     - -1.6 nS
     - 0.63 / 6.42 / 10.48%
     - 1.66 / 7.95%
     - 0.68 / -2.02 dB
     - not kept
   * - "Attempt 2: weaker replica junctions"
     - 4.3 to 16.1 nS
     - 0.62 to 0.72 / 2.32 to 4.68 / 0.70 to 6.12%
     - 1.55 to 1.59 / 2.63 to 5.72%
     - -3.98 to -0.71 / -13.81 to -5.84 dB
     - not kept
   * - "Attempt 3: replica junctions on the PMOS references"
     - 21.5 to 22.1 nS
     - 0.99 to 1.12 / 2.48 to 2.80 / 0.48 to 0.66%
     - 1.92 to 2.09 / 2.72 to 3.07%
     - -5.58 to -5.73 / -17.96 to -18.61 dB
     - not kept

3 Best figures
==============

The design as built is kept, so the figures of "Corner crossings" stand for
every row. The table below compares, for each row, the worst of the eight
corners at 70 C (the seven crossings and ff_hot) as built with the best
figure that an attempt gave at the same corner, and counts the corners at
70 C where each meets the row. All of them are schematic figures of
``review/junctions_70c.sh``. Every attempt that meets a gain or ratio row at
more corners misses both thd rows at more corners, and at tt 27 C or ff_hot
as well.

.. list-table::
   :header-rows: 1
   :widths: 14 24 30 32

   * - Row
     - As built, worst corner
     - Best attempt at that corner
     - Corners met of 8, as built and in the attempt that meets most
   * - thd_60hz
     - 2.66% (ss_hot_rc_low)
     - none better
     - 0, and 0 in every attempt
   * - thd_15hz
     - 2.42% (ss_hot_rc_low)
     - 2.41% (attempt 3, W 2.52 um)
     - 2, and 3 in attempt 3, which misses the row at tt 27 C (1.12%)
   * - f3db_ratio
     - 2.69 (ff_hot_rc_high)
     - 4.21 (attempt 2, W 0.84 um)
     - 2, and 6 in attempt 2 at W 0.84 um
   * - gain_1hz_300
     - -5.98 dB (ss_hot_rc_low)
     - 0.54 dB (attempt 1)
     - 0, and 8 in attempt 2 at W 0.84 um
   * - gain_1hz_75
     - -16.92 dB (ff_hot_rc_high)
     - -2.02 dB (attempt 1)
     - 0, and 3 in attempt 1
   * - gain_15hz_75
     - -17.87 dB (ff_hot)
     - -2.15 dB (attempt 1)
     - 0, and 3 in attempt 1
