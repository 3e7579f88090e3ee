=============
Design review
=============

The architecture was reviewed before design work by working concrete cases
through it at the worst corner, and it was changed wherever a case failed. No
requirement was eased. Each row below names the run that covers the finding
and its result. The diagnostic runs are made by ``make review``
(``review/run.sh``). Sections 1 and 2 give the figures of the first landing,
on the schematic before the OTA was drawn; section 3.2 gives the same runs on
the present design.

1 Review of the architecture
============================

The findings of the review of the architecture are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 36 8 28 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A pfet_01v8 input pair of W/L = 15 needs a source-gate voltage above
       the supply to carry Iset at tt and ss_cold.
     - high
     - The pair and every PMOS that carries bias current are pfet_01v8_lvt.
       The pseudo-resistors stay pfet_01v8. The README states the departure
       with its measurement.
     - ``kit_pfet`` bench at tt, ss_cold and ff_hot: pfet_01v8 needs 666,
       738 and 562 mV, pfet_01v8_lvt 134, 287 and -54 mV. ``ota_op`` at
       ss_cold: the pair carries 0.98 (300 Hz range) and 0.99 (75 Hz range)
       of Iset. Met.
   * - L3
     - At ss_cold the pair sources sit at most 30 mV above VCM = 0.27 V and
       M1 needs 114 mV, which leaves the NMOS diode about 0.14 V. A diode
       sized for 0.29 V puts M1 in triode.
     - high
     - The input branch is budgeted from VCM down, with nfet_01v8_lvt diodes
       of W/L 100 to 300 and vbg at or above VSS.
     - ``ota_op`` at ss_cold, 300 and 75 Hz ranges: VSD of the pair 68 and
       68 mV, of its current source 156 and 203 mV, NMOS output top 271 and
       269 mV, its triode halves 43 and 37 mV, PMOS output top 269 and 271 mV,
       its halves 11 and 7 mV, vbg 65 and 57 mV. The mirror gates could not
       be brought to 0.14 V, because the 0.42 um-wide forward-biased halves
       limit them near 0.3 V, so the pair's source sits 104 and 68 mV above
       its bulk there instead of 30 mV. Every device stays saturated.
   * - O1
     - Each output carries four CMFB halves forward-biased by VDD/2. Their
       junction current rises about 20 times for 100 mV of swing. At tt
       HD3 reaches 2 to 12% at 15 Hz in the 75 Hz range. At ff_hot the node
       conductance (20 to 60 nS) exceeds Gm, so the 60 Hz gain falls by
       10 dB or more, the range ratio falls to about 1.3 and the common mode
       moves by 30 mV.
     - high
     - Junctions are budgeted per node over the swing, with one minimum
       diffusion per half, the PMOS flavour chosen from the cm and thd15
       benches and an output mirror gain B of 2 to 3. Rows still unmet at
       ff_hot are listed with their analysis and three recorded attempts. A
       follower on the halves' bulks was rejected because the bulks must sit
       on the outputs.
     - ``outnode`` bench: 1.4 nS per side and 13 pA of NMOS-half junction
       current per output at tt, 29 nS and 1.07 nA at ff_hot. ``thd15`` and
       ``thd60`` at tt: 0.64% and 0.53%, met. At ff_hot function,
       f3db_ratio, thd_60hz, thd_15hz and cm_error are missed and listed
       (Attempts: junction rows at the hot corner).
   * - O2
     - The input divider couples INP to OUTN through about 0.23 pF, 2% of
       the per-side C2, which adds in phase at 3 kHz and limits the
       rejection to 30 to 32 dB at tt.
     - high
     - Neutralising dividers (two C_B in series with a dummy well at the
       midpoint) run from INP to OUTP and from INN to OUTN, counted in C2.
     - ``function`` bench at tt: rejection 39.2 dB with the dividers and
       23.2 dB without them (``review`` target). Met.
   * - O3
     - The output-side CMFB halves conduct as cosh(a vd/2), so Gm rises with
       the square of the swing. With a 15 mV triode drop this gives 1.2 to
       2.5% HD3 at the output at 60 Hz and 15 Hz at tt.
     - high
     - The distortion budget includes the term, the triode drop target is
       6 mV and larger mirrors restore the common-mode gain.
     - ``thd60`` at tt: 0.53%, and 0.068% with the output halves' bulks on
       VCM (``review`` target), so the CMFB halves, by their junctions and
       their gain against swing, set nearly all of the distortion. The 6 mV
       triode drop was not reached (27 mV NMOS, 8 mV PMOS); the halves were
       enlarged and their diffusions shared instead (Failures, section 5).
   * - O4, B5
     - The pair's bulks see only about 26 mV at 60 Hz, so a model of the
       pair alone puts A1 beyond the rails and dr passes whatever the
       circuit does. A fault on the auxiliary pair could never fail dr.
     - high
     - The model fits the output-node conductance, the junction I-V and the
       CMFB gain against swing from block runs, caps A1 at the headroom and
       is checked against thd60 at its A1 (within 10%). The model fault is
       chosen to fail a model row that the clean design meets.
     - ``model`` bench: its A1 comes from the OTA's output currents fitted
       against bulk, differential and common-mode output voltage, with the
       common-mode loop in the model (Failures, section 15). At tt its THD at
       200 mV and 60 Hz is 0.743% against 0.747% from its own transient of
       the transistors (row model_thd), and A1 is 213.0 mV. The fault
       short_unit fails model_agreement.
   * - O5, B2
     - The offset and common-mode budgets left out the mirrors and used the
       wrong gain and mismatch constants. With 10 um2 mirrors and 4 um2
       halves the offset sigma is 28 to 37 mV.
     - high
     - The budget is recomputed at about 100 um2 per pair device, 30 to
       40 um2 per mirror device and 12 um2 per half, drawn 0.42 um wide.
     - ``mismatch`` bench, 30 samples at tt: offset sigma 24.8 mV and
       common-mode sigma 3.85 mV, met. The sizes that meet it differ from the
       budget: NMOS halves 1.26 x 8 um, PMOS halves 1.26 x 3 um, tops 128 and
       256 um2, and the pair's diffusions shared, because the pair's junctions
       weakened the bulks' DC divider (Failures, section 6). 300-sample run
       (``make mismatch300``): offset sigma 21.4 mV, common-mode sigma 3.40 mV.
   * - L2, B3
     - The input bulk is the pair's n-well. Its p+ edges leak more than a
       3.2 TOhm pseudo-resistor carries, so the source junction sets the
       bulk and its high-pass rises to about 11 Hz at ff_hot. Zero junction
       areas hide this.
     - high
     - Every device carries as, ad, ps and pd. Pair devices are narrow and
       long with shared drains. Each C_B is measured with its own
       pseudo-resistor, and the bulk DC and the 1 Hz and 15 Hz gains are
       printed.
     - ``pseudo`` bench (``review`` target): with junction areas the bulks
       sit 1.2 mV above VCM at tt and 7 to 13 mV below it at ff_hot, with
       corners of 0.025 Hz and 2.98 Hz; without them 38 mV above and 36 mV
       below, with corners of 0.009 Hz and 0.026 Hz, so zero areas hide the
       hot-corner miss. pseudo_corner at ff_hot is listed (Attempts:
       pseudo-resistor corner). The extracted OTA is not drawn yet.
   * - L4
     - A pseudo-resistor that meets 0.1 Hz at ff_hot is about 1 POhm at
       ss_cold, below a 1e-15 S gmin. A failed operating point silently
       becomes a short transient, and one such sample lifts the common-mode
       sigma above its limit.
     - medium
     - gmin is 1e-18 where it converges, X, OUT and the bulks get .nodeset,
       and DC figures are read at the end of a settled transient of at least
       50 ms.
     - ``review`` target at ss_cold: cm gives 1.947, 1.949 and 1.946 mV with
       gmin 1e-15, 1e-18 and 1e-19. The bulks' DC moves by 17.6 mV from
       1e-18 to 1e-15 and by 0.1 mV from 1e-18 to 1e-19, so every deck keeps
       1e-18. The operating point itself does not converge at ss_cold and is
       found by a 10000 s transient (Failures, section 7). Two mismatch
       samples at tt: operating-point offset -28.8 and 9.4 mV against
       -28.6 and 8.3 mV at the end of the transient.
   * - L5
     - Junction conductance moves the range ratio to about 4.12, and a vbg
       replica biased at IREF lowers the sources by 48 mV in the 75 Hz range,
       about 4.23 before unit matching.
     - medium
     - Each -3 dB point is taken against its own range's 1 Hz gain. vbg
       following RANGE was built and gave a ratio of 3.42 to 3.58, because
       the pair's gm/I rises as its current falls; vbg now tracks an NMOS
       diode stack that drops 14 mV further in the 75 Hz range (Failures,
       section 4).
     - ``ac`` bench at tt: 1 Hz gains -0.27 dB and -0.53 dB, ratio 3.83, met.
       3.74 at ss_cold, met; 3.17 at ff_hot, listed.
   * - B4 (model)
     - The model's dynamic range cannot see the junctions of the hot corner.
     - high
     - Covered by the fix of O4. The output-node junction I-V is fitted at
       each corner.
     - ``model`` bench at tt, ss_cold and ff_hot: A1 is 213.0, 232.3 and
       24.7 mV and dr 56.05, 57.47 and 41.95 dB. The hot corner's junctions
       set the least figure.

2 Second review
===============

The cases found by the second review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 36 8 28 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 70 C the source junction conductance of the pair exceeds that of
       the pseudo-resistors, so the input bulks lose their DC feedback. The
       mismatch rows run at tt only, so a large offset at the hot corner
       would pass unseen.
     - high
     - The pseudo-resistors conduct through p+ junctions like the pair's, so
       both scale alike with temperature and the bulks keep their DC feedback
       at 70 C (30 Gohm per leg at ff_hot). The pair's diffusions are shared,
       which halves their junction conductance. A row of the project's own
       holds the offset sigma at ff_hot.
     - ``offset_sigma_hot`` row, ``mismatch`` bench with 30 samples at
       ff_hot: 16.2 mV against 30 mV, met.
   * - 2
     - Output-node conductance can lower the passband gain of the 75 Hz
       range by about 4 dB while every row passes, because each cutoff is
       taken against its own 1 Hz gain.
     - high
     - The ``ac`` bench prints the 1 Hz and 15 Hz gains of the 75 Hz range,
       and added rows hold them within 1 dB.
     - ``ac`` bench: 1 Hz gain of the 75 Hz range -0.53, -0.21 and
       -11.80 dB, and 15 Hz gain -0.56, -0.23 and -12.47 dB at tt, ss_cold
       and ff_hot. Met at tt and ss_cold; missed at ff_hot and listed.
   * - 3
     - Neither the well-to-substrate nor the p-well-to-deep-n-well
       junctions of the floating bulks are simulated.
     - high
     - The OTA's floating wells are on pins, and the kit's well diodes,
       sized from the drawn wells (``circuits/wells.sp``), hang on them at
       the level above for the schematic and the extracted OTA alike
       (finding R1 below).
     - Every row of ``signoff/lowpass.toml`` runs with the well diodes, and
       the ``pseudo`` bench with and without them is recorded in section 3.1.
   * - 4
     - The sampling capacitor is a switched load rather than a fixed 2 pF,
       and it shares charge with the outputs when it is connected.
     - medium
     - The ``sampler`` bench switches the 2 pF across OUTP and OUTN through
       kit transmission gates with 1 us edges, reset to zero differential
       before each connection. The README's port table sets the least
       tracking time at 3.5 ms (300 Hz range) and 10.5 ms (75 Hz range).
     - ``sampler`` bench, row sampler_error: 0.224, 0.418 and 0.048 mV at
       tt, ss_cold and ff_hot against 1 mV, met.

3 Review of the first landing
=============================

The findings of the review of the first landing are listed below. Their
figures come from ``signoff sim`` with the extracted OTA in both positions,
unless a row names the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 36 8 28 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The well junctions were dropped for a wrong cause. The kit's
       parasitic diodes take their area in um2 and their perimeter in um,
       and the well diodes of the floating bulks were never simulated.
     - high
     - The combined library's pw2dn subcircuit was found to report a current
       that it does not put into the circuit (Failures, section 1). The OTA
       brings its floating wells out on pins, and ``ota_wells`` hangs the
       kit's ngspice parasitic diodes, sized from the drawn wells, on them at
       the level above, for the schematic and the extracted OTA alike.
     - ``kit_wells`` at ff_hot: pw2dn of 100 um2 carries 4.13 nA at 0.3 V
       forward and 0.34 pA at 0.33 V reverse. ``pseudo`` prints each bulk's
       DC against VCM, with and without the wells (section 3.1, and the R1
       rows of the ``review`` target).
   * - R2
     - The hot corner is set by temperature, and the halves' size trades it
       against the mismatch rows.
     - high
     - Attempt 2 raises the output gain to three without more halves on
       each output; attempt 3 narrows the halves to the minimum width. Both
       are recorded with all three corners and the mismatch rows. The rows
       still missed are listed with their best figures and an analysis that
       shows them out of reach.
     - "Attempts: junction rows at the hot corner", "Attempt 2: output gain
       without more junction" and "Attempt 3: minimum-width NMOS halves":
       offset sigma 27.3 mV (attempt 2, kept) and 69.2 mV (attempt 3) at tt.
   * - R3
     - The range ratio sits low on every corner, 3.74 to 3.83 against a
       minimum of 3.68.
     - medium
     - Not centred. Extra n1 diode units in the 75 Hz range raised the ratio
       to 3.95 at tt but left ss_cold at 3.70 and cost the 15 Hz gain of the
       75 Hz range at tt (-1.009 dB), so they were not kept.
     - ``ac``: 3.85 at tt and 3.73 at ss_cold, met with a margin of 1.4% at
       ss_cold.
   * - R4
     - A fault patched into ota.sp no longer reaches the filter once the OTA
       is extracted.
     - medium
     - The circuit fault crosses the neutralising dividers in lowpass.sp and
       is aimed at function_typ; the layout fault crosses the common-centroid
       pair in layout/ota.py and is rebuilt with ``make layout``.
     - ``[[fault]]`` entries crossed_neutraliser (signoff/lowpass.toml) and
       crossed_pair (signoff/ota.toml), caught in ``signoff run``.
   * - R5
     - A mismatch sample that does not converge voids its rows.
     - medium
     - Every bench tries Newton's iteration, gmin and source stepping before
       the 10000 s transient, with 1000 iterations allowed (Failures,
       sections 11 and 13).
     - ``mismatch`` at tt and ff_hot: all 30 samples gave a value.
   * - Crossings
     - The first crossing record found ss at 70 C and 0.66 V with low
       passives harder than ff_hot for the common mode (31.8 mV), and cm and
       power found no operating point at ss, 0.54 V, 0 C with typical
       passives.
     - medium
     - The operating point was mended (R5), and attempt 2 brought the common
       mode within its limit at every crossing. The crossings at 70 C miss
       the ac rows that ff_hot misses, and loop_peaking at the hot slow
       crossing; they are not sign-off corners and stay listed.
     - ``make crossings`` at commit 2f95f7b (Corner crossings): cm_error
       23.48 mV at the hot slow crossing, every bench converged.

3.1 Well diodes (R1)
--------------------

The ``pseudo`` bench was run with the OTAs' well diodes (``ota_wells`` on
both OTAs) and without them (both instances commented out, the neutralising
dividers' well diodes kept), at each corner, on the extracted OTA at commit
d84cb45, which sized the diodes from the present drawing. The figures are listed
below. bulk_dc is the range of the four input bulks' DC against VCM.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - bulk_dc with wells (mV)
     - bulk_dc without (mV)
     - pseudo_corner with wells (Hz)
     - pseudo_corner without (Hz)
   * - tt
     - 15.1 to 18.4
     - 17.1 to 20.3
     - 0.0263
     - 0.0259
   * - ss_cold
     - 64.0 to 65.0
     - 62.5 to 63.0
     - 0.0019
     - 0.00085
   * - ff_hot
     - -16.1 to -14.1
     - -7.3 to -5.2
     - 3.13
     - 2.95

At ff_hot the rows of the other benches were also run without the wells
(``ac``, ``cm``, ``thd60``, ``thd15`` and ``function`` in the same variant)
and compared with ``signoff run signoff/lowpass.toml``. The wells move every
missed row by a few percent and change no verdict: f3db_ratio 2.42 with the
wells against 2.35 without, gain_1hz_300 -8.92 against -8.79 dB, gain_1hz_75
-21.56 against -21.34 dB, gain_15hz_75 -22.77 against -22.37 dB, function
-9.33 against -9.13 dB, thd_60hz 3.29% against 3.32%, thd_15hz 1.80% against
1.85%, and cm_error 9.98 against 9.97 mV. The rows at ff_hot are set by the
CMFB halves' source and drain junctions, not by the wells.

3.2 The diagnostic runs on the present design
---------------------------------------------

``make review`` was run at commit 609775b (attempt 4, the redrawn OTA).
Where a run names the schematic, the OTA is the schematic netlist; elsewhere
it is extracted in both positions. The figures are listed below; the R8 and
R17 runs of the same target are in section 4. The bulk figures are the range
of the four input bulks' DC against VCM.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Finding
     - Run
     - Result
   * - B1
     - ``kit_pfet`` at tt, ss_cold, ff_hot
     - pfet_01v8 666, 738 and 562 mV; pfet_01v8_lvt 134, 287 and -54 mV
   * - B1, L3
     - ``ota_op`` at ss_cold, schematic, 300 Hz range
     - pair carries 0.976 of Iset, its VSD 78 mV, its source-to-bulk 68 mV,
       current source 146 mV, NMOS output top 280 mV and its halves 43 mV,
       PMOS output top 260 mV and its halves 3.9 mV, vbg 65 mV
   * - O1
     - ``outnode`` at tt and ff_hot, schematic
     - 2.29 nS and 24.0 pA of NMOS-half junction current per output at tt;
       51.3 nS and 1.94 nA at ff_hot
   * - O1
     - ``thd15`` and ``thd60`` at tt
     - 1.40% (missed, listed) and 0.63%
   * - O2
     - ``function`` at tt with and without the neutralising dividers
     - rejection 39.1 dB with them, 25.8 dB without
   * - O3
     - ``thd60`` at tt, schematic, as designed and with the NMOS output
       halves' bulks on VCM
     - 0.61% as designed, 0.84% with the bulks on VCM: at attempt 4's
       sizes, taking the NMOS output halves' bulks off the outputs no longer
       lowers thd60 (0.71% and 0.34% at attempt 2, commit 8e473aa). This
       run does not split which term now sets it; the R17 run in section 4
       splits the 15 Hz harmonic
   * - L2
     - ``pseudo`` at tt and ff_hot, schematic, with and without junction
       areas
     - with them the bulks sit 15.5 to 19.3 mV above VCM at tt and 12.1 to
       13.0 mV below at ff_hot, corners 0.026 and 3.13 Hz; without them
       37.7 to 38.4 mV above and 157 to 159 mV below, corners 0.012 and
       0.21 Hz
   * - R1
     - ``pseudo`` with and without the well diodes at tt, ss_cold and
       ff_hot; ``kit_wells`` at ff_hot
     - with the wells the bulks sit 15.6 to 19.5, 64.0 to 64.8 and -13.0 to
       -12.2 mV from VCM, corners 0.026, 0.0021 and 3.13 Hz; without them
       17.6 to 21.3, 62.9 to 67.5 and -4.1 to -3.2 mV, corners 0.026,
       0.00082 and 2.95 Hz. pw2dn 4.13 nA forward at 0.3 V, 0.34 pA reverse
   * - L4
     - ``pseudo`` and ``cm`` at ss_cold with gmin 1e-15, 1e-18 and 1e-19
     - cm_error 10.21 and 10.22 mV with 1e-18 and 1e-19. With 1e-15 the
       cm bench found no operating point, and its transient fallback had not
       finished when signoff's 30-minute time-out ended it, so that case gave
       no figure. The pseudo bench found the bulks 64.0 to 64.8 mV above VCM
       with 1e-18 and no operating point with 1e-15 or 1e-19 (the transient
       fallback stopped with a timestep too small). Every deck keeps 1e-18
   * - L4
     - ``mismatch``, two samples at tt
     - offset -20.1 and +2.0 mV at the operating point and at the end of the
       transient alike, common mode 0.8 and 15.7 mV
   * - L5
     - ``ac`` at tt
     - 1 Hz gains -0.39 and -0.81 dB, ratio 3.83

4 Review of the second landing
==============================

The findings R6 to R12 and R17 concern the OTA's core. Each row names the run
that covers it at the commit that closes attempt 4, and its result.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Finding
     - Fix
     - Run
     - Result
   * - R6
     - Attempt 4: PMOS halves L = 1 um, each sense well's diffusion ended by
       the drains of its own output's mirror; Gm raised within the power row
       as a variant
     - ``thd15`` at tt, extracted; the variants' table in "Attempts:
       distortion at 15 Hz", "Attempt 4: the redrawn OTA", section 2
     - 1.40% (from 1.63%), missed against 1% and the 0.8% target; listed in
       ``signoff/pending``. Every other row at tt and ss_cold is met and every
       mismatch sample converges at tt and ff_hot. The record's analysis
       ("Attempts: distortion at 15 Hz", section 1): matching binds the
       junction term, headroom at ss_cold binds Gm
   * - R7
     - ``make temperature``: ``ac``, ``thd60`` and ``thd15`` at tt and 0.60 V
       from 0 to 70 C on the extracted OTA; the datasheet's section 5
     - ``make temperature``
     - working temperature 20 C after attempt 4 (thd_15hz missed above
       20.8 C), 10 C before it (above 17.6 C); the 45 C aim is not reached
   * - R8
     - Both sides of every pair and mirror have the same end shares, finger
       by finger ("OTA layout", section 2); no dummies (variants 8 to 10 in
       "Attempts: distortion at 15 Hz", "Attempt 4: the redrawn OTA",
       section 2)
     - R8 run of ``review/run.sh``: ``ota_offset`` at tt, schematic, without
       and with the drawn sa and sb (``review/stress.py``)
     - differential output +0.058 to +0.068 mV (300 Hz range) and +0.004 to
       +0.024 mV (75 Hz range); the review measured +0.17 to -3.84 mV on the
       drawing before
   * - R9
     - Mirror tops in two rows, every unit centred between them
     - ``make layout``: centroids of every pair, mirror and output side
     - every group on the axis, x = 0.000 um, one height per group; the build
       stops where two sides differ
   * - R10
     - Written spine order mirrored about vss, written track levels with a
       vss track between bp and bn
     - ``review/coupling.py`` on ``signoff extract signoff/ota.toml ota``
     - every coupling of bp within 3% of bn's (91.09 and 91.18 fF to inp1
       and inn1, 98.17 and 98.06 fF to inp2 and inn2, 0.20 to 0.28 fF across,
       none to the outputs)
   * - R11
     - A row of contacts along every tap and guard ring under its strap, two
       vias per tie
     - ``signoff run signoff/ota.toml``
     - DRC 0, LVS match, crossed-pair fault caught
   * - R12
     - Two-row tops, pseudo-resistors inside the pair's guard ring, 2 x 2
       common-centroid capacitor array
     - ``signoff run signoff/ota.toml``, ota.area_um2
     - 27,089 um2, from 40,233 um2
   * - R17
     - No triode-drop lever; the R17 run splits the harmonic before sizing
     - R17 run of ``review/run.sh``: ``thd15`` at tt, schematic, as designed
       and with the sense pins driven by ideal copies of the outputs
     - landed design 1.58% and 0.94%; adopted design 1.37% and 0.40%: the
       junction term is now the larger. The variants' cm_error, cm_sigma and
       offset_sigma are in the variants' table of "Attempts: distortion at
       15 Hz", "Attempt 4: the redrawn OTA", section 2

4.1 Model (R13 to R16)
----------------------

The findings R13 to R16 concern the model. Each row names the run or test
that covers it. The figures come from the ``model`` bench of the filter run
of the datasheet's section 3 (``make datasheet`` at commit e369794, OTA
extracted), and the tests are those of ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Finding
     - Fix
     - Run
     - Result
   * - R13
     - A transistor tone at the model's own 1% THD input at every corner,
       and model_thd at every corner; the tone deck steps by the gear method
       as the other decks, so the ss_cold tone finishes; a fit refuses a
       value outside its span, and the OTA's DC sweep spans the common mode
       and bulks that the loop reaches ("Failures", section 29); the
       datasheet quotes the transistors' dynamic range, from two tones around
       their 1% point, beside the model's
     - ``model_thd`` row of the ``model`` bench at tt, ss_cold and ff_hot;
       the datasheet's section 4; tests of a fit asked outside its span and
       of a 1% point beyond the fit
     - model_thd 3.13%, 0.04% and 2.99% at tt, ss_cold and ff_hot (limit
       10%), with the transistors at 1.021%, 0.971% and 1.031% THD at the
       model's 1% input; the ss_cold tone finished ("Failures", section 30);
       the transistors' dynamic range is 57.81, 58.88 and 50.01 dB against
       the model's 57.86, 58.82 and 50.16 dB
   * - R14
     - The cutoff from the loop's equations, with each OTA input's Gm fitted
       as a mid-band value, the bulks' shelf, one pole and a delay from an ac
       run of the OTA alone; the output noise from each OTA's thermal and
       flicker noise, fitted from a .noise run of the OTA alone, through the
       loop's noise gains, held by the new row noise_error; the pair's HD3
       printed beside the output terms'
     - ``model_agreement`` and ``noise_error`` rows of the ``model`` bench at
       every corner; tests of w0 and Q of a known loop, of the noise gains
       against ngspice's .noise of a loop of controlled sources, and of a
       known vb^3 term's HD3 against its analytic value
     - model_agreement 0.57%, 0.99% and 1.09% (limit 8%; one Gm without the
       pole gave -9.8% at tt and +33.9% in the 75 Hz range at ff_hot on the
       model's block decks outside signoff);
       noise_error 0.15%, 0.02% and 0.57% (limit 20%); the pair's HD3 at the
       1% point is 0.012%, 0.021% and 0.015% against the output terms' 0.98%,
       0.96% and 1.01%, so the output terms set the 1% point at every corner;
       the tests of ``make check`` pass
   * - R15
     - A test loop whose node loss equals its Gm, whose returned 1% point
       must be the output's; a deliberate test bug that takes the input's
       peaks instead, applied to a copy of the model
     - tests of the lossy loop and of that loop on the copy with the bug
     - the returned output peak agrees with a tone at the returned input
       within 1%, and the test fails on the copy with the bug
   * - R16
     - ``make datasheet`` runs the filter, the OTA alone and the plots, and
       writes the datasheet's sections 3 and 6, the model's part of section
       4 and the README's results from those runs, naming their commit; it
       refuses sources not committed and runs older than itself
     - ``make datasheet``; tests of the generator's refusals
     - the datasheet's sections 3, 4 and 6 and the README's results name
       commit e369794 and the runs above

5 Review of the third landing
=============================

The findings of the review of the third landing are listed below with the
run that covers each. Rows R22 to R25 give their figures on the final design,
that of commit a690cb2 ("Attempts: distortion at 15 Hz", "Attempt 5: output
gain four, narrow PMOS"), and R23 also those on the design of attempt 4 on
which it was found. Each row names its runs, their commit and whether the
OTA was extracted or its schematic simulated.

.. list-table::
   :header-rows: 1
   :widths: 10 36 8 28 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - At ff_hot in the 75 Hz range the common-mode loop gain stays below one
       at every frequency. The crossing measure failed, and ``cmloop`` still
       printed a phase margin of 2.0 deg from a stale entry of its result
       vector, because ngspice keeps a failed measure's old value.
     - high
     - Each measure starts from a value that no crossing can give and is
       tested before it is used, and the crossing is sought only where the
       gain falls through one. A loop with no crossing gets no margin, and
       then no ``pm_deg`` is printed, so cm_stability is not measured at that
       corner (listed in ``signoff/pending``). Every loop's margin and its
       gain at 0.1 Hz are printed (``pm_300_ota1_deg``,
       ``loop_300_ota1_db`` and so on).
     - ``cmloop`` at tt, ss_cold and ff_hot in ``signoff run
       signoff/lowpass.toml`` at commit a690cb2, OTA extracted (section
       5.1): pm_deg 90.71 and 90.33 deg at tt and ss_cold. At ff_hot no
       pm_deg is printed. The 300 Hz range has 121.7 and 121.3 deg there,
       and the 75 Hz range a loop gain of -6.02 dB at 0.1 Hz.
   * - R23
     - The record of the 15 Hz distortion gave a strip between two gates the
       junction of a strip that ends a diffusion, and took the NMOS halves,
       whose n+ strips carry about 46 pA on each output well against 3.4 pA
       for the PMOS halves' p+ strips, as the larger part of the junction
       term. Attempt 4 was sized on that reading, with matching taken to
       bind the junction term, and no run had split the term between the
       NMOS p-wells and the PMOS n-wells.
     - high
     - The R23 runs of ``review/run.sh`` measure the split: the current of
       one strip of either kind, and THD at 15 Hz with each group's strips
       scaled and with strips of either kind added on the outputs. The
       analysis was redone on those runs, and attempt 5 was sized on it
       ("Attempts: distortion at 15 Hz", "Attempt 5: output gain four,
       narrow PMOS", sections 2 and 3).
     - The R23 runs at commit eee8a46 (attempt 4) and at commit 346b8dc
       (final design), ``thd15`` at tt on the schematic (section 5.2): as
       designed 1.371% and 0.788%, channel term 0.336% and 0.278%. The
       record "Attempts: distortion at 15 Hz", "Attempt 5: output gain
       four, narrow PMOS", section 2.
   * - R24
     - Every bench drives VCM from an ideal source, yet VCM biases the CMFB
       halves' wells and junctions, and its current was not stated. An
       estimate by hand gave 0.1 nA at tt and 8 nA at ff_hot.
     - medium
     - The ``cm`` bench prints the current from the VCM source into the
       filter in each range (``vcm_300_na``, ``vcm_75_na``), and the port
       tables of the README and the datasheet state it.
     - ``cm`` at tt, ss_cold and ff_hot in ``signoff run
       signoff/lowpass.toml`` at commit a690cb2, OTA extracted: 0.216,
       0.0049 and 16.8 nA into the filter in the 75 Hz range, which draws
       more (0.211, 0.0048 and 16.6 nA in the 300 Hz range). The output
       common mode lies 12.89, 6.76 and 7.26 mV above VCM in the 300 Hz
       range and 15.34, 10.07 and 2.91 mV in the 75 Hz range.
   * - R25
     - ``startup`` checks only the outputs' DC, while at ss_cold the input
       bulks settle through the pseudo-resistors over minutes. A node that
       powers the filter for one measurement sees them off their DC.
     - medium
     - The ``powerup`` diagnostic bench ramps VDD and VCM from zero, reads
       each bulk's settling to 1 mV from a 20000 s transient, and takes the
       60 Hz gain of the 300 Hz range from 10 ms and from 1 s against the
       settled gain (datasheet, section 3.1).
     - ``signoff sim signoff/lowpass.toml powerup --corner ss_cold,tt``
       at commit 346b8dc (final design), OTA extracted: every bulk within
       1 mV after 662 s at ss_cold and 28.9 s at tt. The 60 Hz gain lies
       within 0.001 and 0.024 dB of the settled gain from 10 ms, and within
       0.003 and 0.012 dB from 1 s. At ss_cold the settling moves between
       649 and 762 s with the simulator's step and tolerance (datasheet,
       section 3.1).
   * - R26
     - The NMOS CMFB halves on vcm were drawn A A B B (xm3 xm3 xm5 xm5, xm6
       xm6 xm8 xm8), 16.58 um apart per twin pair, and the layout build
       checked no CMFB half's centroid, so a gradient along the row became
       common-mode offset between the outputs.
     - low
     - Each vcm half, NMOS and PMOS, is drawn as two fingers of half width
       on either side of its own drain strip, one half of each twin a
       diffusion, so every vcm diffusion ends in source strips (vss in the
       NMOS p-wells, vdd in the PMOS n-well). The four NMOS vcm rows, one a
       band, run xm3 xm5, xm6 xm8, xm8 xm6, xm5 xm3 from the bottom, which
       is A B B A across the bands, and the PMOS row runs xm13 xm15 and
       xm15 xm13. At commit a690cb2 each NMOS half is 1.92 x 20 um in two
       0.96 um fingers and each PMOS half two 1.26 x 2.1 um fingers, and
       every two-finger device carries nf=2 in the schematic ("Failures",
       section 26). ``make layout`` prints the centroid of every CMFB half
       group against its twin's and stops where they differ by more than
       0.05 um, where the end shares of a matched group differ, or where a
       vcm diffusion ends in a drain strip. The groups that cannot be
       common-centroid are listed with their reason ("OTA layout",
       section 2).
     - ``make layout`` at commit a690cb2 (design files unchanged since):
       xm3 and xm5, xm6 and xm8 at (0, 87.200 um), xm4 and xm7 at
       (0, 114.000 um), xm13 and xm15 at (0, 128.860 um), xm14 and xm16 at
       (0, 128.650 um), every vcm diffusion end a source strip.
       ``signoff run signoff/ota.toml`` at the same commit: SIGNOFF PASS,
       DRC 0, LVS 70 devices and 19 ports match, area 34,435 um2 (34,351
       um2 at commit eb1264d, 27,089 um2 at commit eb47bbf, before output
       gain 4). ``ota_cm``, extracted, eleven C2 units a side: 15.34, 10.15
       and 7.27 mV at tt, ss_cold and ff_hot (limit 25 mV), the output
       common mode above VCM in both ranges.
   * - R27
     - The lock named the attempts' records by title and section, while
       signoff reads every ``out_of_reach`` entry as the path of one
       attempt's record file, so eight rows reported no file. Their pending
       rows carried a 'tool:' reason that was not a tool fault, and a
       project test stood in for what signoff reads.
     - medium
     - Each record is split into one file an attempt with an index of
       analysis, attempts and best figure ("Attempts: junction rows at the
       hot corner", "Attempts: pseudo-resistor corner", "Attempts:
       distortion at 15 Hz"), the lock's paths exist, the
       project rows gain_1hz_300, gain_1hz_75 and gain_15hz_75 name the
       hot-corner files, the 'tool:' reasons and the stand-in test are
       gone.
     - ``signoff run signoff/lowpass.toml --release`` at commit 57228bf:
       the spec check fails on exactly the eight rows of
       ``signoff/pending`` (function, f3db_ratio, thd_60hz, cm_stability,
       pseudo_corner and the three gain rows, all at ff_hot), seven of them
       noted as unmet and recorded as out of reach with their three record
       files, and cm_stability not measured. Both faults are caught. It
       ends SIGNOFF FAIL, because a release allows no open row.
   * - R28
     - At 70 C, tt and ss miss the gain, function, ratio and THD rows,
       unrun and unlisted
     - high
     - Crossings at tt and ss, 70 C, with THD; three attempts; misses listed
     - ``make crossings`` at 0dacdf1; ``review/junctions_70c.sh``
   * - R29
     - ``startup`` began with X, outputs and bulks at VCM, as uic takes the
       nodeset
     - medium
     - No node preset in the start-up deck
     - ``startup`` at the sign-off corners and ten crossings, a471010

5.1 Common-mode loop (R22)
--------------------------

The margins and loop gains that ``cmloop`` printed in ``signoff run
signoff/lowpass.toml`` at commit a690cb2 are listed below, with the OTA
drawn and extracted in both positions. A dash marks a loop whose gain does
not cross one.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Range
     - Margin, OTA1 (deg)
     - Margin, OTA2 (deg)
     - Gain at 0.1 Hz, OTA1 (dB)
     - Gain at 0.1 Hz, OTA2 (dB)
   * - tt
     - 300 Hz
     - 91.1
     - 90.71
     - 32.96
     - 32.97
   * - tt
     - 75 Hz
     - 92.61
     - 92.3
     - 26.36
     - 26.36
   * - ss_cold
     - 300 Hz
     - 90.68
     - 90.33
     - 36.57
     - 36.61
   * - ss_cold
     - 75 Hz
     - 90.77
     - 90.49
     - 35.99
     - 36.02
   * - ff_hot
     - 300 Hz
     - 121.7
     - 121.3
     - 5.565
     - 5.562
   * - ff_hot
     - 75 Hz
     - \-
     - \-
     - -6.025
     - -6.024

5.2 Junction split (R23)
------------------------

The R23 runs of ``review/run.sh`` were made on the design of attempt 4 at
commit eee8a46 and on the final design at commit 346b8dc, whose circuits,
layout, benches and review scripts are those of commit a690cb2. Every THD
figure is ``thd15`` at tt with the OTA's schematic netlist in both
positions. ``review/junction_scale.py`` scales a group's strips beyond the
gate edge, in area and free perimeter. A scale of zero is taken as 1e-3,
because the kit's models put their own large defaults in place of a zero
geometry. The added strips are 1.26 um end strips: n+ strips of
nfet_01v8_lvt devices (L = 6.3 um) on vss with their p-wells on the output,
or p+ strips of pfet_01v8_lvt devices (L = 1 um) on vdd with their n-wells
on the output, two devices of two strips each on each output. The run with
both groups at zero is not part of ``review/run.sh``. It applies
``review/junction_scale.py`` once with both groups' device patterns.

THD at 15 Hz in each run is listed below.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Run
     - Attempt 4, eee8a46 (%)
     - Final, 346b8dc (%)
   * - As designed
     - 1.371
     - 0.788
   * - NMOS output halves' strips (xm4, xm7) times 0
     - 1.115
     - 0.583
   * - NMOS output halves' strips times 0.5
     - 1.260
     - 0.685
   * - NMOS output halves' strips times 2
     - 1.497
     - 0.959
   * - PMOS output halves' strips (xm14, xm16) times 0
     - 0.579
     - 0.508
   * - PMOS output halves' strips times 0.5
     - 0.987
     - 0.646
   * - PMOS output halves' strips times 2
     - 2.027
     - 1.063
   * - Both groups' strips times 0 (channel term)
     - 0.336
     - 0.278
   * - Four n+ end strips added on each output
     - 1.524
     - 0.806
   * - Four p+ end strips added on each output
     - 1.686
     - 1.079

The current of one strip at VDD/2 of forward bias (``kit_strip``) is listed
below. The bench holds kit devices only, so its runs at both commits gave
the same figures.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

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

The kit's models leave the gate edges out of the junction perimeter, so a
strip shared by two gates carries two thirds of an end strip's current as
n+ and a third as p+, where the analysis for attempt 4 had taken them as
equal ("Attempts: distortion at 15 Hz", section 1). On the design of attempt 4 the PMOS strips set most of the junction
term. With them at zero THD falls to 0.579%, against 1.115% for the NMOS
strips, and per picoampere an added p+ strip weighs about 25 times as much
as an n+ strip (0.315 points for 3.7 pA of p+ strips, 0.153 points for
46.6 pA of n+ strips). The final design holds one PMOS half of 0.84 x 0.35
um of each output mirror on each output well, instead of three of
1.26 x 1 um. There the PMOS strips at zero take THD from 0.788% to 0.508%
and the NMOS strips to 0.583%, so the PMOS strips still weigh more, but no
longer by far. The four added p+ strips raise THD by 0.291 points and the
four n+ strips by 0.018 points.

The strips of ``kit_strip`` and the added p+ strips are 1.26 um wide, the
width of attempt 4's PMOS halves. No strip current was run at the 0.84 um
width of the final PMOS output halves, so their current on each output well
is not given here.
