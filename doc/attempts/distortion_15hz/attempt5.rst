=============================
Attempts: distortion at 15 Hz
=============================

----------------------------------------
Attempt 5: output gain four, narrow PMOS
----------------------------------------

1 Change
========

Attempt 5 aims at 0.9% at tt with the extracted OTA, with every row that
attempt 4 meets at tt and ss_cold still met, the power at most 100 nW and the
offset sigma within 30 mV. It starts from the design of "Attempt 4: the
redrawn OTA" (1.40% at tt, ``thd15``, tt, extracted; 1.371% on the
schematic). It first measures how the junction term splits between the NMOS
halves' p-wells and the PMOS halves' n-wells on the outputs (section 2), and
then changes the OTA as follows:

- Each output n-well holds one PMOS half of each output mirror, 0.84 x
  0.35 um, instead of three of 1.26 x 1 um. The diffusion has three strips:
  the drain of the well's own output mirror at one end, the shared vdd
  source and the other mirror's drain at the other end.
- The output mirrors have gain 4 by four tops a side instead of three, so
  Gm rises by a third against the same junction current. C1 and C2 go from
  24 and 8 to 35 and 11 units a side to hold the cutoffs.
- The NMOS output halves are 1.26 x 6.3 um, and the vcm halves of the NMOS
  mirrors 1.68 x 20 um (were 1.26 x 8 um). The vcm halves' area sets most of
  the offset, and their W/L, 16% under a quarter of the output bottom's,
  centres the output common mode. The PMOS vcm halves are 1.26 x 1.33 um.
  These are the sizes of variant 17. The drawn fingers changed them to
  1.92 x 20 um and two 1.26 um fingers at L = 2.1 um (section 5).
- Every vcm diffusion ends in source strips. With drain strips at its ends
  the vcm well's junction current enters the mirror nodes at 70 C (section
  4).

Every figure comes from ``signoff sim`` on ``signoff/lowpass.toml``, one run
per bench and corner. "Schematic" means the OTA's schematic netlist in both
positions (``--schematic``), "extracted" the drawn OTA extracted. The
mismatch figures are sigmas over the 30 fixed seeds at tt. The cm_error
figures are signed here (output common mode minus VCM, in the range whose
magnitude is larger); the row holds their magnitude.

2 Junction split
================

The runs of finding R23 in ``review/run.sh`` were made on the design of
attempt 4 (commit eee8a46). They scale the strips of one group of output
halves beyond the gate edge (area and free perimeter), or add strips of
either kind on OUT outside the OTAs, and run ``thd15`` at tt on the
schematic. ``kit_strip`` gives the current of one strip at VDD/2 of forward
bias.

The currents of one strip are listed below (``kit_strip``, tt and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Strip, 1.26 um wide
     - tt (pA)
     - ff_hot (pA)
   * - n+ at the end of a diffusion
     - 11.66
     - 913.7
   * - n+ shared, each neighbour's share
     - 3.85
     - 302.1
   * - p+ at the end of a diffusion
     - 0.935
     - 80.1
   * - p+ shared, each neighbour's share
     - 0.157
     - 13.4

On one output well of attempt 4 the NMOS halves carry about 46 pA and the
PMOS halves about 3.4 pA. THD at 15 Hz as the strips are scaled is listed
below (``thd15``, tt, schematic).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Strips scaled
     - times 0
     - times 0.5
     - times 2
   * - NMOS output halves (xm4, xm7)
     - 1.115%
     - 1.260%
     - 1.497%
   * - PMOS output halves (xm14, xm16)
     - 0.579%
     - 0.987%
     - 2.027%

As designed the figure is 1.371%. With both groups at zero it is 0.336%,
which is the channel term. Four end strips added on each output give 1.524%
as n+ (46.6 pA) and 1.686% as p+ (3.7 pA), so per picoampere a p+ strip on
an output weighs about 25 times as much as an n+ strip. The PMOS strips
therefore set most of the junction term, against the estimate of attempt 4.

3 Analysis
==========

A junction on an output draws a current that is exponential in that
output. Its odd part is a loss with a third-order term, the same for n+ and
p+ strips. Its even part is a common-mode current at twice the tone. An n+
strip draws more current from the outputs on both peaks, and a p+ strip
feeds less into them, so the two even parts have opposite signs. The CMFB
halves turn a common-mode signal at twice the tone into a differential one
at three times it, through the output mirrors' gain. The runs of section 2
agree with the two paths adding for the p+ strips and cancelling for the n+
strips. They also agree with the output common mode that the runs of
section 4 show: THD at 15 Hz at tt falls as the output common mode rises,
because the p+ strips' forward bias is VDD less the output.

The levers are therefore, in order: fewer and narrower p+ strips on the
outputs; Gm in both ranges together; the output common mode, which must
stay centred because the limit holds it within 25 mV of VCM at every
corner and the hot corner wants it near VCM. One PMOS half a side on each
output well is the least that keeps both output mirrors sensing both
outputs. The three strips of such a diffusion are the fewest, and a narrower
half makes them shorter. W/L of the PMOS halves sets their source-drain
voltage, which the 300 Hz range needs as headroom at ss_cold: at 0.42 x 0.35
um the range ratio at ss_cold falls to 3.62 (limit 3.68), at 0.84 x 0.35 um
it holds.

The mirror gain of 4 raises Gm in both ranges without more current in the
pair, so the range ratio holds at ss_cold (3.74, against 3.64 and 3.56 for
the wider bias units of attempt 4), and the power at tt rises from 78.4 to
93.4 nW (schematic). It moves the output common mode up by about 12 mV, and
the narrow PMOS halves weaken the PMOS side of the CMFB, which adds about
5 mV more. A longer NMOS vcm bottom brings it back, and its larger area
also brings the offset sigma back within its limit (section 4).

Which of matching, headroom and power binds now: the PMOS halves' W/L is
bound by headroom at ss_cold; the NMOS halves' width still by matching; Gm
by the power at tt (93 nW against 100 nW), with headroom no longer binding
first.

4 Variants
==========

Every variant below is schematic, at tt unless it says otherwise, with
strips of an order that ``layout/ota.py`` draws or could draw. "Source
ends" and "drain ends" say how the vcm diffusions end.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 20 12 10 10

   * - #
     - Variant
     - THD 15 Hz (%)
     - cm_error tt / ss_cold / ff_hot (mV)
     - THD 15 Hz ss_cold / ff_hot (%)
     - ratio, ss_cold
     - offset / cm sigma (mV)
   * - 1
     - attempt 4 as built (source ends)
     - 1.371
     - +11.2 / +10.2 / +2.7 (extracted, attempt 4)
     - 0.51 (extracted) / 0.35
     - 3.73
     - 36.5 / 4.35
   * - 2
     - 1 with the vcm halves in A B B A order, drain ends
     - 1.379
     - +10.8 / not run / -12.6
     - not run / 1.31
     - not run
     - 36.6 / 4.35
   * - 3
     - 1 with PMOS output halves two a side at L 0.67, own drains at the
       ends
     - 1.193
     - not run
     - not run
     - not run
     - not run
   * - 4
     - 3 with the other mirror's drains at the ends
     - 1.219
     - not run
     - not run
     - not run
     - not run
   * - 5
     - 1 with PMOS output halves one a side, 1.26 x 0.42 um, own drain at
       one end
     - 1.027
     - +16.1 / +14.4 / not run
     - not run / 0.42
     - not run
     - 35.5 / 4.66
   * - 6
     - 5 with the drain strips' junction left out (not drawable)
     - 0.656
     - not run
     - not run
     - not run
     - not run
   * - 7
     - 5 with the PMOS halves 0.84 x 0.35 um
     - 0.917
     - not run
     - not run
     - not run
     - not run
   * - 8
     - 5 with the PMOS halves 0.42 x 0.35 um
     - 0.854
     - not run
     - not run
     - 3.62
     - not run
   * - 9
     - 5 with output gain 4 (NMOS output halves L 4, PMOS vcm halves L 1.33,
       PMOS output halves 1.4 x 0.37 um), C1 32 and C2 10 units
     - 0.742
     - +33.0 / +32.6 / +19.3
     - 0.34 / not run
     - 3.77
     - not run
   * - 10
     - 9 with the NMOS output halves L 3
     - 0.740
     - +21.1 / +25.3 / not run
     - not run
     - 3.78
     - not run
   * - 11
     - 9 with the original three PMOS halves a side at L 0.75, the PMOS
       vcm halves L 1 and drain ends
     - 0.978
     - +22.6 / not run / not run
     - not run
     - 3.73
     - 39.5 / 3.12
   * - 12
     - 9 with the PMOS output halves 0.84 x 0.35 um, the NMOS vcm halves
       L 10 and C1 and C2 35 and 11 units (source ends)
     - 0.798
     - +8.0 / +9.0 / -3.0
     - not run / 0.48
     - 3.74
     - 41.6 / 4.04
   * - 13
     - 12 with the NMOS vcm halves 2.3 x 20 um
     - 0.782
     - +13.9 / +20.7 / -8.5
     - 0.40 / 0.87
     - 3.74
     - 29.8 / 3.35
   * - 14
     - 12 with the NMOS vcm halves 2.2 x 20 um
     - 0.813
     - +7.5 / no result / -11.5
     - 0.40 / 1.28
     - 3.75
     - 31.0 / 3.39
   * - 15
     - 12 with the NMOS vcm halves 1.6 x 20 um and the NMOS output halves
       L 6.3
     - 0.850
     - +3.8 / +6.7 / -5.6
     - not run / 0.75
     - 3.74
     - not run
   * - 16
     - 15 with the NMOS vcm halves 1.75 x 20 um
     - 0.782
     - +17.4 / +19.6 / +5.3
     - not run / 0.51
     - 3.74
     - not run
   * - 17
     - 15 with the NMOS vcm halves 1.68 x 20 um: adopted
     - 0.805
     - +11.2 / +13.6 / -2.1
     - 0.38 / 0.47
     - 3.74
     - 31.8 / 3.13

Notes on the variants:

- Variant 2 is the order of the vcm halves first drawn for finding R26. Its
  drain strips at the diffusion ends carry the vcm well's junction current
  into the mirror nodes, which at 70 C moves the output common mode by
  about -15 mV and THD at 15 Hz at ff_hot from 0.35% to 1.31% ("Failures",
  section 22). The vcm diffusions now end in source strips.
- Variants 9, 10 and 12 to 17 have source ends. Variant 11 and a set of
  variants between 11 and 12 that are left out of the table kept the drain
  ends of variant 2, which are not kept.
- "No result" marks a ``cm`` run at ss_cold that had found no operating
  point after five minutes and was stopped. The transient fallback of the
  operating point ("Failures", section 21) is slow on some of these
  netlists at ss_cold.
- Offset under mismatch: with the area of one group of devices multiplied by
  four at the same W/L, the offset sigma of variant 12 moves from 41.6 mV to
  27.7 mV for the NMOS vcm halves and by less than 3 mV for every other
  group (pair, current sources, tops, PMOS vcm halves, output halves,
  pseudo-resistors). The NMOS vcm halves were therefore made larger.
- The range ratio at ss_cold of variant 8 cannot be trimmed back by the bias
  block: each extra n1 unit switched in the 75 Hz range adds about 0.75%,
  and 3.68 would need three.
- Variant 17 at tt: 298.8 and 78.1 Hz, ratio 3.83, 1 Hz gain of the 75 Hz
  range -0.53 dB, THD at 60 Hz 0.41%, power 93.4 nW, common-mode loop margin
  90.7 deg; at ss_cold: 261.0 and 69.8 Hz, THD at 60 Hz 0.36%, common-mode
  loop margin 90.4 deg, start-up 2.8 ms; at ff_hot: 294.1 and 100.0 Hz,
  ratio 2.94, 1 Hz gains -5.2 and -16.0 dB, THD at 60 Hz 2.41% (``ac``,
  ``thd60``, ``power``, ``cmloop``, ``startup``, schematic).

5 The adopted design, drawn and extracted
=========================================

The first drawing of variant 17 folded every vcm half into two fingers of
half its width around its own drain strip, and the schematic kept one
device a half. LVS merges the fingers and matched, but the kit's models do
not scale with width alone. At tt a 0.84 um NMOS finger carries about 10%
less than a 1.68 um one at the same W/L, and a 0.63 um PMOS finger about
twice as much as a 1.26 um one ("Failures", section 26). The extracted
filter therefore sat below VCM and lost most of the margin at tt and all of
it at ff_hot (variant 18). With nf = 2 on every device drawn in two fingers
the schematic gives what the extraction gives (variant 19), and the vcm
halves were then sized on the drawn fingers.

The variants of this step are listed below. "Extracted" means the drawn OTA
of that variant, built by ``make layout`` and extracted; cm figures are the
output common mode minus VCM in the 300 Hz and 75 Hz ranges.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 24 14 14

   * - #
     - Variant
     - THD 15 Hz tt (%)
     - cm tt / ss_cold / ff_hot (mV)
     - THD 15 Hz ss_cold / ff_hot (%)
     - offset / cm sigma (mV)
   * - 18
     - 17 as first drawn, extracted (commit eb1264d)
     - 0.991
     - -10.9, -6.7 / -16.4, -11.9 / -12.0, -8.7
     - 0.429 / 1.022
     - 28.0 / 2.74
   * - 19
     - 18 on the schematic with nf = 2
     - 0.971
     - -10.9 / not run / -15.0 (300 Hz range)
     - not run / 1.358
     - not run
   * - 20
     - 19 with NMOS vcm halves at L = 17.5 um and PMOS vcm halves of two
       1.26 um fingers at L = 2.1 um, extracted
     - 0.827
     - +7.2, +10.0 / -1.5, +2.2 / +5.2, +2.1
     - 0.407 / 0.596
     - 32.2 (missed) / 3.47
   * - 21
     - 20 with NMOS vcm halves of 1.86 x 20 um, extracted
     - 0.825
     - +7.6, +10.5 / +1.4, +4.9 / +3.4, +0.7
     - not run / 0.502
     - 28.4 / 2.65
   * - 22
     - 20 with NMOS vcm halves of 2.2 x 20 um, schematic
     - 0.806
     - +34.9, +34.4 / +32.6, +33.8 (missed) / +20.6, +9.8
     - not run / 1.144
     - 15.5 / 3.03 (extracted)
   * - 23
     - 20 with NMOS vcm halves of 1.96 x 20 um, extracted
     - 0.796
     - +16.3, +18.4 / +10.0, +13.3 / +9.7, +4.3
     - not run / 0.760
     - 20.1 / 3.40
   * - 24
     - 20 with NMOS vcm halves of 1.92 x 20 um, extracted (adopted)
     - 0.804
     - +12.9, +15.3 / +6.8, +10.1 / +7.3, +2.9
     - 0.404 / 0.654
     - 20.5 / 3.15

Variants 20 to 24 come from ``cm`` at the three corners, ``thd15`` at tt
and ff_hot and ``mismatch`` at tt. Variant 20 is from a whole
``signoff run``, and variant 24's figures are those of section 6.
Variant 22 was not extracted except for its mismatch run.

The NMOS vcm halves' width sets the output common mode, by about 1.5 mV
for 1% of width, and with it both the offset sigma and the THD at ff_hot.
The offset sigma falls steeply as the common mode rises (28.4 mV at
+10.5 mV, 20.1 mV at +18.4 mV), while THD at 15 Hz at ff_hot rises (0.50%
to 0.76%). Variant 24 keeps the offset sigma a third under its limit, the
common mode 10 mV under its limit and THD at 15 Hz at ff_hot a third
under 1%.

The drawn OTA of variant 24 measures 93.6 x 367.9 um, 34,435 um2, with
DRC 0 and LVS matching (``signoff run signoff/ota.toml``, SIGNOFF PASS,
commit a690cb2), and every schematic junction equals the extracted one
(``review/junctions.py``).

6 Result
========

THD at 15 Hz is met at the three sign-off corners with the extracted OTA:
0.804% at tt,
0.404% at ss_cold and 0.654% at ff_hot (``thd15``, ``signoff run
signoff/lowpass.toml``, commit a690cb2), against the 1% limit and the
0.9% target at tt. Its pending row was removed. Every row met at tt and
ss_cold by attempt 4 is still met there, and the rows of the aim hold at tt:
power 92.6 nW (limit 100 nW) and offset sigma 20.5 mV (limit 30 mV).

The rows that attempt 4 missed at ff_hot are still missed, as the analysis
of "Attempts: junction rows at the hot corner" expects, but every one of
them but two moved toward its limit. The figures below come from the same
run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row at ff_hot
     - Attempt 4
     - Attempt 5
     - Limit
   * - THD at 60 Hz
     - 2.57%
     - 1.71%
     - at most 1%
   * - Gain at 1 Hz, 300 Hz range
     - -8.34 dB
     - -6.00 dB
     - -1 dB
   * - Gain at 1 Hz, 75 Hz range
     - -21.45 dB
     - -17.45 dB
     - -1 dB
   * - Gain at 15 Hz, 75 Hz range
     - -22.67 dB
     - -18.72 dB
     - -1 dB
   * - Passband gain at 60 Hz (function)
     - -8.76 dB
     - -6.52 dB
     - -1 dB
   * - Ratio of the -3 dB frequencies
     - 2.41
     - 2.87
     - 3.68 to 4.32
   * - Pseudo-resistor corner
     - 3.13 Hz
     - 3.16 Hz
     - at most 0.1 Hz
   * - Common-mode loop, 75 Hz range
     - no crossing
     - no crossing (-6.0 dB at 0.1 Hz)
     - 45 deg

The pseudo-resistor corner does not depend on the CMFB halves, and the
common-mode loop of the 75 Hz range still has no unity crossing at 70 C.
