=============================
Attempts: distortion at 15 Hz
=============================

--------------------------
Attempt 4: the redrawn OTA
--------------------------

1 Change
========

Attempt 4 aimed at 0.8% at tt with every other row at tt and ss_cold still
met. It starts from the design of "Attempt 2: output gain without more
junction" of "Attempts: junction rows at the hot corner", which gave 1.63%
at tt (``thd15``, tt, extracted). Because the channel term was the larger on
that design, the PMOS halves were shortened from L = 3 um to 1 um. Each
sense well's diffusion was then ended by the drain strips of the mirror
that sinks from the well's own output (xm7 on senp, xm4 on senn), so that
the junction current partly cancels in that mirror ("Attempts: distortion at
15 Hz", section 1). The OTA was redrawn to this design (variant 5 below,
"OTA layout").

Every figure comes from ``signoff sim`` on ``signoff/lowpass.toml``, one run
per bench and corner. "Schematic" means the OTA's schematic netlist in both
positions (``--schematic``), "extracted" the drawn OTA extracted. The
mismatch figures are sigmas over the 30 fixed seeds at tt, and at ff_hot in
section 3.

2 Variants
==========

Every variant below is schematic unless it says otherwise, with the strips
of an order that ``layout/ota.py`` draws or could draw (variant 8 is the
exception named there). The offset sigma on the schematic reads about 10 mV
higher than on the extracted OTA (landed design 36.7 against 27.3 mV,
variant 5 36.5 against 26.5 mV), and the common-mode sigma within about
1 mV of it (variant 5 4.35 against 5.22 mV); the extracted figures are in
section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 7 14 11 7 7 15

   * - #
     - Variant
     - THD 15 Hz, tt (%)
     - THD 60 Hz, tt (%)
     - cm_error tt / ss_cold / ff_hot (mV)
     - offset / cm sigma, tt (mV)
     - power, tt (nW)
     - ratio, ss_cold
     - halves' gate area, NMOS / PMOS (um2)
   * - 1
     - landed design: NMOS output halves with the xm4 drains at both ends of
       each sense well, PMOS halves L = 3
     - 1.58
     - 0.71
     - 9.58 / 9.14 / 9.92
     - 36.7 / 3.90
     - 78.1
     - 3.736
     - 134.4 / 60.5
   * - 2
     - 1 with PMOS halves L = 1
     - 1.52
     - 0.66
     - 10.94 / 10.22 / 7.59
     - 36.5 / 4.35
     - 78.4
     - 3.733
     - 134.4 / 20.2
   * - 3
     - 2 with vss strips ending each sense well (the redraw's first order)
     - 1.45
     - 0.69
     - 10.75 / 10.21 / 14.11
     - 36.2 / 4.33
     - 78.5
     - 3.735
     - 134.4 / 20.2
   * - 4
     - 2 with the other mirror's drains at the ends (xm4 on senp, xm7 on
       senn)
     - 1.46
     - 0.66
     - 11.16 / 10.23 / 2.62
     - 35.8 / 3.40
     - 78.4
     - 3.734
     - 134.4 / 20.2
   * - 5
     - 2 with each well's own output mirror's drains at the ends (xm7 on
       senp, xm4 on senn): adopted
     - 1.37
     - 0.61
     - 11.16 / 10.21 / 2.69 (ss_cold and ff_hot extracted)
     - 36.5 / 4.35
     - 78.4
     - 3.727 (extracted)
     - 134.4 / 20.2
   * - 6
     - 3 with the PMOS halves' vdd strips at the ends of each PMOS sense well
       and two dummy gates (gate on vdd) inside
     - 1.59
     - 0.73
     - 10.78 / 10.22 / 12.47
     - 35.4 / 3.19
     - 78.5
     - 3.736
     - 134.4 / 25.2
   * - 7
     - 5 with the own drain strips 1.5 and 2 times as wide
     - 1.38, 1.38
     -
     -
     -
     -
     -
     - 134.4 / 20.2
   * - 8
     - 3 with a dummy gate at every end of every halves' diffusion, outer
       strip on the well, regular threshold (not drawable: next to a
       low-threshold gate the kit needs 0.6 um of strip)
     - 1.42
     - 0.65
     - 10.84 / 10.21 / 8.54
     - 38.8 / 4.67
     - 78.5
     - 3.735
     - 205.7 / 30.2
   * - 9
     - 8 with the 0.6 um strips that the kit's rules ask for
     - 1.87
     -
     -
     -
     -
     -
     - 205.7 / 30.2
   * - 10
     - 3 with low-threshold dummies at every end (NMOS L as the halves, PMOS
       L = 20 um on the sense wells), drawn: extracted at tt
     - 1.21
     - 0.60
     - 10.84 / not run / 5.30
     - 32.0 / 3.68
     - 79.0
     - not run
     - 205.7 / 106.4
   * - 11
     - 5 with the bias units 12.5% wider, C1 27 and C2 9 units
     - 1.26
     - 0.57
     - 11.18 / no operating point / 2.73
     - 37.6 / 4.36
     - 87.6
     - 3.644
     - 134.4 / 20.2
   * - 12
     - 5 with the bias units 25% wider, C1 30 and C2 10 units
     - 1.16
     - 0.53
     - 11.19 / 10.14 / 3.21
     - 38.5 / 4.38
     - 96.6
     - 3.561
     - 134.4 / 20.2

Notes on the variants:

- Variant 3 misses the 75 Hz range's 1 Hz and 15 Hz gains at tt (-1.07 and
  -1.12 dB, ``ac``, tt, schematic; "Failures", section 19). Variant 4 keeps
  them at -0.95 and -1.00 dB, on the limit. Variant 5 gives -0.76 and
  -0.80 dB.
- Variant 10 owes its THD to the low-threshold dummies' channel leakage at
  0.3 V of forward body bias, not to the junctions: with the same dummies at
  regular threshold (variant 8) THD at 15 Hz is 1.42%. On the extracted OTA
  it misses the offset sigma (32.0 mV), the 15 Hz gain of the 75 Hz range at
  tt (-1.044 dB) and the power at ff_hot (129.8 nW), so it was not kept
  ("Failures", section 20). PMOS dummies of L = 1 um and 8 um gave 2.72% and
  1.27% (schematic).
- Variants 11 and 12 miss the range ratio at ss_cold; variant 11's ``cm``
  found no operating point at ss_cold (the transient fallback stopped with a
  timestep too small).
- A schematic that gave every half two shared strips (one strip per
  diffusion less than any drawing) gave 1.01% with the sizes of variant 3,
  and 1.12% with only the PMOS halves' end strips left out. No drawing has
  those strips ("Failures", section 18).
- Outside the specification, which puts both output mirrors' halves on the
  outputs: variant 5 with the NMOS output halves' bulks on VCM gives 1.24%
  (``thd15``, tt, schematic), so even that would not reach 0.8%.

The halves' gate area counts all halves of one OTA, reference and output,
and the dummies where a variant has them.

3 The adopted design, drawn and extracted
=========================================

Variant 5 is the drawn OTA ("OTA layout"). Extracted, in both positions:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - THD at 15 Hz (limit 1%)
     - 1.40% (missed)
     - 0.51%
     - 0.33%
   * - THD at 60 Hz (limit 1%)
     - 0.63%
     - 0.48%
     - 2.57% (missed, out of reach)
   * - Gain at 1 Hz, 75 Hz range (limit -1 to 1 dB)
     - -0.81 dB
     - -0.28 dB
     - -21.45 dB (missed, out of reach)
   * - Gain at 15 Hz, 75 Hz range (limit -1 to 1 dB)
     - -0.84 dB
     - -0.30 dB
     - -22.67 dB (missed, out of reach)
   * - Range ratio (limit 3.68 to 4.32)
     - 3.83
     - 3.73
     - 2.41 (missed, out of reach)
   * - Output common mode from VCM (limit 25 mV)
     - 11.16 mV
     - 10.21 mV
     - 2.69 mV
   * - Offset sigma (limit 30 mV)
     - 26.5 mV
     -
     - 12.3 mV
   * - Common-mode sigma (limit 10 mV at tt)
     - 5.22 mV
     -
     - 3.68 mV
   * - Supply power, 300 Hz range (limit 100 nW at tt)
     - 78.4 nW
     - 65.4 nW
     - 96.8 nW

Every one of the 30 mismatch samples converged at tt and at ff_hot. Against
the design before attempt 4 (1.63%, 0.75% and 27.3 mV at tt, 1.80% and 3.29%
at ff_hot, extracted), THD at 15 Hz falls by a seventh at tt and is now met
at ff_hot, where the 75 Hz range's loss leaves a 14.6 mV output.

4 Result
========

THD at 15 Hz stays missed at tt: 1.40% extracted, limit 1%, target 0.8%. It
is listed in ``signoff/pending`` with this figure. Matching binds the
junction term and headroom at ss_cold binds Gm ("Attempts: distortion at
15 Hz", section 1).
