========
Failures
========

Each design failure met while the filter was built is recorded here with its
cause and fix. Figures come from the schematic at tt unless a corner is
named, simulated in ngspice on the kit's models.

1 Kit well diodes break the operating point
===========================================

The p-well to deep n-well diodes of the CMFB halves were first modelled with
the combined kit library's ``sky130_fd_pr__model__parasitic__diode_pw2dn``.
With them in place OTA2's outputs sat at 0.62 V, above the supply, and the
VCM source sank 0.8 uA that no device drew. The cause is the subcircuit
itself. Its diode reports a junction current but does not put it into the
circuit, and it can push current out of its anode. The ``kit_wells`` bench
shows it with 0.3 V applied through 10 Mohm at 100 um2: the subcircuit's
anode sits at 2.1 mV at tt and at 329 mV at ff_hot, against 299.5 mV and
278.8 mV for the same junction as a plain diode. The kit's ngspice parasitic
models, used as plain diodes with the area in um2 and the perimeter in um,
behave. At ff_hot pw2dn of 100 um2 and 40 um carries 4.13 nA at 0.3 V
forward and 0.34 pA at 0.33 V reverse, and ps2nw and ps2dn of the same size
0.17 pA and 7.7 pA reverse (``kit_wells``). The OTA now brings its floating
wells out on pins, and the subcircuit ``ota_wells`` hangs these diodes on
them at the level above, for the schematic and the extracted OTA alike.

2 Mirror output conductance
===========================

With self-cascode tops of L = 1 um the output conductance of one OTA was
9 nS per side against a transconductance of 20 nS, and the DC gain of the
filter fell to -2.5 dB. The tops were lengthened to L = 4 um (NMOS) and
L = 8 um (PMOS). The 1 Hz gain is now -0.27 dB (``ac``, tt).

3 Mirror ratio set by length
============================

An output gain of 2 was first set by halving the length of the output-side
triode halves. The NMOS halves of L = 0.5 um are weaker than half of an
L = 1 um device (reverse short-channel effect), so the NMOS output carried
0.76 of its share, and with the outputs held at VCM the PMOS outputs
sourced 4.2 nA more than the NMOS outputs sank. Every output half is now a
repeated unit of the reference half.

4 Range ratio
=============

With vbg moving with RANGE so that the pair's source stayed put, the ratio of
the two -3 dB frequencies was 3.42 to 3.58 against a minimum of 3.68. The
pair's gm/I rises by about 6% when its current falls four times, also at a
fixed gate and bulk, so a fixed source-to-bulk voltage does not hold Gm
proportional to Iset. vbg now tracks an NMOS diode stack whose current
density falls a little faster than Iset in the 75 Hz range, and the pair is
W/L = 20. The ratio is 3.82 (``ac``, tt).

5 Junctions of the output halves
================================

With every output half drawn as a lone diffusion, THD was 1.07% at 60 Hz
and 2.3% at 15 Hz. A diagnostic run with the halves' bulks on VCM gave
0.16%, so the forward-biased junctions on the outputs set the distortion.
The output halves now share their diffusions in pairs, and the PMOS halves
were enlarged. THD is 0.52% at 60 Hz and 0.65% at 15 Hz (``thd60``,
``thd15``, tt).

6 Offset under mismatch
=======================

The first sizes gave an output offset sigma of 151 mV and a common-mode
sigma of 23 mV (30 samples at tt). Two causes were found by enlarging one
group of devices at a time. The 0.42 um2 CMFB halves set most of the
mirror error, the NMOS ones first. The p+ diffusions of the pair load the
bulks and weaken the pseudo-resistor divider, which cuts the DC loop gain
and multiplies every other error. The NMOS halves are now 1.26 x 8 um, the
PMOS halves 1.26 x 3 um, the PMOS tops 256 um2, and the pair's fingers share
their diffusions. The offset sigma is 17.8 mV and the common-mode sigma
3.4 mV (100 samples at tt, operating point).

7 Operating point at the slow corner
====================================

At ss_cold the input bulks are held only by pseudo-resistors of about
100 Tohm, and ngspice's Newton iteration fails with gmin at 1e-18. Its
fallback lands in a wrong state with X at 2 mV. Every bench now finds its
operating point by a 10000 s transient from zero (``optran``), which also
lets the bulks settle. A 60 ms transient was tried first and left the bulks
more than 100 mV off their DC at tt.

8 Bias at the slow corner
=========================

The first PMOS bias diodes (W/L near 1) needed more than the supply at
ss_cold, and the bias block pulled the OTA's ib node 60 mV below ground.
The bias PMOS devices are now W/L = 2 to 4.

9 Pseudo-resistor corner
========================

A first reading of the pseudo-resistor from the channel conductance alone
gave 7e-5 Hz. The channel is cut off, and the source junction across it
carries almost all of the small-signal current. The ``pseudo`` bench counts
both.

10 Series resistance of the well diodes
=======================================

The kit's ps2nw and pw2dn models carry a series resistance of 900 ohm m2,
which becomes teraohms at the areas of these wells. On the middle well of a
pseudo-resistor that internal node stalled the operating-point transient:
``cm`` at tt ran for more than 7 minutes against 11 s without it. The well
diodes use the kit's variants without series resistance, which carry the same
junction current.

11 Operating point without wire loads
=====================================

Once the drawn OTA lost its wire-load capacitors, the 10000 s transient that
found every operating point stalled on the schematic, and on the extracted
OTA ``cmloop`` stopped with a timestep too small at tt. Every bench now tries
Newton's iteration, gmin stepping and source stepping first, and falls back
to the 10000 s transient only where they fail, as at ss_cold. At ss_cold the
fallback gives a common-mode error of 1.98 mV (``cm``, extracted), as the
transient alone did.

12 Junctions of the drawn CMFB halves
=====================================

The schematic had given each CMFB half a perimeter below its width, which
under the kit's perimeter model counts no sidewall junction at all. The drawn
halves sit four to a p-well in one diffusion, and the two end strips carry a
sidewall of about 1.8 um each. On the extracted OTA the output junction
current rose accordingly. At tt THD at 15 Hz went from 0.64% to 2.09% and the
15 Hz gain of the 75 Hz range to -1.001 dB, and at ff_hot the 1 Hz gain of
the 300 Hz range fell from -4.6 dB to -10.8 dB (``thd15``, ``ac``). The
schematic now carries the extracted areas and perimeters, and the halves were
resized as recorded in "Attempts: junction rows at the hot corner".

13 Operating point at ss and 0 C with typical capacitors
========================================================

The first crossing record ("Corner crossings", section 6) found no operating
point for ``cm`` and ``power`` in the 300 Hz range at ss, 0.54 V and 0 C with
typical capacitors: Newton's iteration failed, and the transient fallback
stopped with a timestep too small, because its first step ran out of
iterations on a pseudo-resistor's middle well. Every bench now allows 1000
iterations for the operating point (``itl1``, from 100), and the record of
the crossings at commit 2f95f7b finds an operating point for every bench at
every crossing.

14 Well diodes behind the drawing
=================================

"Attempt 2: output gain without more junction" of "Attempts: junction rows at
the hot corner" redrew the output halves (L = 5.33 um in the NMOS wells, six
halves in each PMOS output n-well), and the drawn senp and senn wells and the
deep n-well changed, while ``circuits/wells.sp`` kept the areas of the first
drawing (pw2dn 132.9 um2 against 92.8 um2 drawn, ps2nw 57.7 um2 against 82.5
um2, ps2dn 1578.9 um2 against 1520.8 um2). ``layout/ota.py`` now compares
every well it draws with the diodes of ``circuits/wells.sp`` and stops the
build where they differ, and the file carries the drawn figures.

15 Model distortion without the common-mode loop
================================================

The first large-signal model took the OTA's differential output current
from a DC sweep with the output common mode left to the OTA's own CMFB, so
that the common mode followed the swing at once. At tt it put the THD at
200 mV and 60 Hz at 0.62%, against 0.75% from the transistors' transient, and
with the common mode held at rest it gave 1.51%. The common-mode loop crosses
unity near the 120 Hz of the common-mode ripple, so it follows the swing only
in part, and the output junctions see the difference. The OTA fixture now
sets both outputs from sources, sweeping the common mode as well, and the
model gives X and OUT a common-mode state each, with the side capacitances
measured in the filter. The model bench at tt then gives 0.743% against
0.747%.

16 Fitted transconductance at the hot corner
============================================

The small-signal model first fitted the OTA's transconductance with one bulk
corner and one mirror pole. At ff_hot the transconductance rises by 8% below
about 3 Hz in the 75 Hz range, where the forward-biased bulk junctions and
pseudo-resistors take over from the input dividers, and the fit missed it
by 2%. The loop there is so lossy (node conductance 24 nS against a
transconductance of 8 nS) that the -3 dB point, taken against the 1 Hz gain,
moved from 129.6 Hz to 149.7 Hz, a model error of 15.5%. The model now
interpolates the transconductance measured over 0.5 Hz to 2 kHz, and the
error at ff_hot is 1.1%.

17 Forced-output DC sweep in HSPICE mode
========================================

The model bench's first OTA sweep took twenty minutes at tt. In ngspice's
HSPICE compatibility mode, which signoff's start-up file selects for the
benches, every point of a DC sweep with the outputs held by sources fell back
to gmin stepping. The model bench starts its own ngspice runs with a start-up
file of its own, without that mode, and the sweep takes ten seconds.

18 Halves' strips counted once too few
======================================

"Attempt 4: the redrawn OTA" of "Attempts: distortion at 15 Hz" first sized
the output halves on a schematic that gave every half two shared strips
(0.1827 um2 and 1.55 um each). A diffusion of n halves has n + 1 strips, so
that schematic carried one strip per diffusion less than any drawing can. It
gave THD at 15 Hz of 1.01% at tt; the same sizes with the drawn strips give
1.45% (``thd15``, tt, schematic). Every variant of the record now carries the
strips of an order that ``layout/ota.py`` draws, and the junction review
(``review/junctions.py``) compares the schematic with the extraction group by
group.

19 Vss strips at the ends of the sense wells
============================================

The redraw first ended each sense well's NMOS diffusion with vss strips, so
that each mirror side had one half at an end. The forward-biased vss
junctions load the outputs with no return path, and the 75 Hz range's 1 Hz
and 15 Hz gains fell to -1.12 and -1.17 dB at tt, both missed, with THD at
15 Hz at 1.47% (``ac``, ``thd15``, tt, extracted). The diffusion now ends in
the drains of the well's own output mirror ("OTA layout", section 3):
-0.81 and -0.84 dB, and 1.40%.

20 Low-threshold dummies on the sense wells
===========================================

Dummy gates with their outer strips on the well, drawn at every end of the
halves' diffusions (NMOS L as the halves, PMOS L = 20 um, both low-threshold
like the halves), took THD at 15 Hz to 1.21% at tt, but through the dummies'
own channel leakage at 0.3 V of forward body bias, not through the
junctions. On the extracted OTA the offset sigma rose to 32.0 mV and the 15 Hz
gain of the 75 Hz range to -1.044 dB at tt, and the power at ff_hot to
129.8 nW, all three missed (``mismatch``, ``ac``, ``power``). The dummies were
removed. The figures are in "Attempts: distortion at 15 Hz", "Attempt 4:
the redrawn OTA", section 2 (variant 10).

21 Operating point at ss_cold on the redrawn OTA
================================================

With the redrawn OTA extracted, ``cm``, ``thd60`` and ``power`` found no
operating point at ss_cold: Newton's iteration, gmin stepping and source
stepping failed (a singular matrix at the PMOS mirror node m16), and the
10000 s transient fallback stopped at its first 10 s step with a timestep too
small. With 1 s steps the fallback settles: cm_error 10.21 mV, THD at 60 Hz
0.48% and power 65.4 nW at ss_cold (extracted). Those three benches now step
the fallback by 1 s; the other benches settle with 10 s steps and keep
them.

22 Drain strips at the ends of the vcm diffusions
=================================================

The first drawing of the vcm halves in A B B A order (design review R26) put
one half of each twin in a two-finger diffusion on a shared vss strip, so
every vcm diffusion ended in drain strips. At 70 C the vcm well's junction
current into those strips enters the mirror nodes m3, m5, m6, m8, m13 and
m15, and the output common mode at ff_hot moved from +2.7 to -12.6 mV and
THD at 15 Hz at ff_hot from 0.35% to 1.31% (``cm``, ``thd15``, ff_hot,
schematic). The runs at tt did not show it. Each vcm half is now drawn as
two fingers of half width on either side of its own drain strip, so every
vcm diffusion ends in source strips, vss in the NMOS p-wells and vdd in the
PMOS n-well. The NMOS rows keep the A B B A order across four bands, one row
a band, and the layout build stops where a vcm diffusion ends in a drain
strip ("OTA layout", section 2).

23 Output common mode at output gain 4
======================================

Four tops a side with every bottom scaled by the same four put the output
common mode 33 mV above VCM at tt and ss_cold (``cm``, schematic, variant 9
of "Attempts: distortion at 15 Hz", "Attempt 5: output gain four, narrow
PMOS"). Shorter NMOS output halves moved it by only 12 mV. The NMOS vcm
halves were made weaker than a quarter of the output bottom instead, which
sets it at +11.2 mV at tt.

24 Narrow PMOS halves and the range ratio
=========================================

PMOS output halves of 0.42 x 0.35 um, which give the least p+ strip, raised
their source-drain voltage so far in the 300 Hz range that its cutoff fell
at ss_cold and the range ratio reached 3.62 (limit 3.68; ``ac``, ss_cold,
schematic). The halves are 0.84 x 0.35 um, which keeps 3.74.

25 Offset at output gain 4
==========================

Output gain 4 raised the offset sigma on the schematic from 36.6 to 41.6 mV.
Scaling one group of devices at a time showed the NMOS vcm halves to set
most of it (41.6 to 27.7 mV with four times their area), so they went from
1.26 x 8 um to 1.68 x 20 um: 31.8 mV on the schematic (``mismatch``, tt,
30 samples).

26 Finger width of the drawn vcm halves
=======================================

The schematic gave each vcm half one device, 1.68 x 20 um (NMOS) and
1.26 x 1.33 um (PMOS), while the drawing folds each half into two fingers
of half the width around its own drain strip. LVS merges the fingers and
matched, but the kit's models give a 0.84 um finger about 10% less current
than a 1.68 um one at the same W/L, and a 0.63 um PMOS finger about twice
the current of a 1.26 um one. The extracted filter put the output common
mode 10.9 mV below VCM at tt instead of 11.2 mV above it, and THD at 15 Hz
at 0.99% at tt and 1.02% at ff_hot (``cm``, ``thd15``, extracted, commit
eb1264d), against 0.81% and 0.53% on the schematic. Every device drawn in
fingers now carries nf in the schematic, which then gives 0.97% at tt. The
PMOS vcm halves went to two 1.26 um fingers at L = 2.1 um, which carry the
current of one 1.26 x 1.33 um finger. The NMOS vcm halves first went to
L = 17.5 um with the same width, which gave their current back but cut
their area, and the offset sigma rose to 32.2 mV (limit 30 mV;
``mismatch``, tt, extracted). At 1.92 x 20 um they keep the area and the
offset sigma is 20.5 mV, with the common mode 15.3 mV above VCM at tt
(``mismatch``, ``cm``, tt, extracted).

27 Operating point at ss_cold on the final OTA
==============================================

On the final OTA Newton's iteration, gmin stepping and source stepping still
fail at ss_cold (dynamic gmin stepping stalls near 1.4e-15 S), and the
transient fallback became as fragile as in section 21, at other steps. With
1 s steps it stopped at its first step with a timestep too small in
``thd60`` and in the 300 Hz range of ``cm``. With 10 s steps it had not
finished after 13 minutes in ``pseudo`` and ``sampler``. With 2, 5 or 20 s
steps every bench at ss_cold finds its operating point in under two
minutes, and the figures agree between those steps (``thd60`` 0.379% to
0.380%, ``cm`` 10.14 mV, ``sampler`` 0.53 to 0.67 mV, ss_cold, extracted,
outside signoff). Every filter bench of a sign-off row now steps the
fallback by 5 s, except ``thd60``. In the working-temperature sweep its
fallback with 5 s steps had not finished at tt and 0 C after 30 minutes,
while 1, 2, 10 and 20 s steps finish there in under a minute with THD at
60 Hz between 0.303% and 0.305% (``thd60``, tt, 0 C, extracted, outside
signoff), so ``thd60`` steps by 2 s. The OTA's own ``ota_cm`` bench keeps 10 s steps and the
``powerup`` diagnostic 1 s steps, with which both settle at every corner
they run. The
``pseudo`` bench also reads the bulks from its operating point rather than
at 60 ms of a transient, which is also the point that its AC runs use for
the corner. At tt the bulks read this way lie 5 to 11 mV above those read
from the transient.

28 OTA alone with its inputs at VCM
===================================

The model's first block run of the OTA alone held every input at VCM. In the
filter only OTA1's first input sits there, and the other inputs sit at the
output common mode, 7.3 mV above VCM at ff_hot. At ff_hot the bulks' network
sets the transconductance below 10 Hz, and with every input at VCM it read
2% below the filter's own at 1 Hz (41.37 against 42.14 nS, 300 Hz range).
Through the lossy loop that put the model's 1 Hz gain 0.22 dB low and its
-3 dB frequency 5.1% high, against the 1 Hz reference (the model's block
decks, ff_hot, extracted, run by ngspice outside signoff). Each input of the
OTA run now sits at the DC that it has in the filter, with the OTA's own
output common mode standing in for X and OUT, and the OTA alone then agrees
with the filter within 0.01% at every frequency. The same run also read
each node's conductance at 300 Hz in both ranges. In the 75 Hz range that is
13% above the node's low-frequency conductance at tt, because the
conductance rises toward the OTA's pole, and the model's -3 dB frequency
was 0.96% low there. The nodes are now read at each range's own cutoff, and
the error at tt is 0.51% (``model`` bench, tt, extracted).

29 Output common mode beyond the OTA sweep
==========================================

The OTA's DC sweep held the output common mode within 40 mV of VCM, and the
large-signal fit clipped any value beyond it. Once the fit refused such a
value instead, the model's 1% THD point at tt stopped at 239 mV of output
with the THD still below 1%: the CMFB lets the output common mode fall with
the swing, from 12.9 mV above VCM at rest to 44 mV below it at 265 mV of
output. The sweep now runs from 80 mV below VCM to 40 mV above, and the
bulks' from -60 to 60 mV. Over the wider span a fit of order 3 in the
common mode left 43 pA rms of the OTA's current unexplained, and the model's
THD at 200 mV and tt read 0.557% against the transistors' 0.429%. At order
5 in the bulk and common-mode voltages and 11 in the output voltage the
residual is 0.6 pA rms, and the model gives 0.421% (the model's block decks
and fit, tt, extracted, outside signoff). The sweep at ss_cold now takes
about five minutes of the model bench's eleven.

30 Operating point of the model's tone on the planted fault
===========================================================

The model's tone deck first stepped its transient fallback by 5 s, as the
model's other decks do. On the short_unit fault at ss_cold Newton's
iteration, gmin stepping and source stepping failed, and the fallback had
not finished after 30 minutes, both within the tone's transient and as a
plain operating point before it. With 2 s, the step of ``thd60``, the same
deck finished on the fault but stopped with a timestep too small at ss_cold
on the design. With 10 s and the gear method it finishes in 9 to 28 s at
tt, ss_cold and ff_hot, on the design and on the fault, and 1 s did so on
every case tried (ngspice alone on the model bench's decks, extracted). As
in section 27, the step that fails depends on the circuit, so the tone deck
steps by 10 s. The THD of the same tone at ss_cold lies between 0.952% and
0.971% over steps of 1, 3, 10 and 20 s, because the bulks' DC there depends
on the fallback (datasheet, section 3.1).

31 THD at 60 Hz with no result at ss_cold_rc_typ
================================================

The crossings run ``thd60`` since commit 0dacdf1. At ss_cold_rc_typ (ss,
0.54 V, 0 C, typical passives) Newton's iteration, gmin stepping and source
stepping fail, and the transient fallback of the operating point, stepped by
2 s, had not finished when signoff's 30-minute time-out stopped it. The
same deck with the fallback stepped by 1, 5 or 10 s finishes there in under
a minute, with THD of 0.336%, 0.328% and 0.329% (``signoff sim
crossings/lowpass.toml thd60 --corner ss_cold_rc_typ`` on copies of commit
0dacdf1 with the step changed, extracted). As in section 27, the step that
hangs depends on the corner: 5 s hangs at tt and 0 C and 1 s stops at
ss_cold. The bench keeps its 2 s step, with which every sign-off corner
finishes, and the run without a result is listed in ``signoff/pending``.

32 Junction rows missed at 70 C at tt and ss
============================================

The CMFB halves' junctions were taken to load the outputs at ff_hot only.
The sign-off corners run tt at 27 C and ss at 0 C, the crossings at 70 C
were all at ff or had crossed passives, and none of them ran the THD
benches. ``make temperature`` showed the misses at tt and 0.60 V above 31 C,
which were stated as a working temperature and not listed. The junction
current doubles about every 8 C at any process, so at 70 C tt and ss miss
the same rows as ff_hot: at tt and 0.66 V the 1 Hz gain of the 75 Hz range is
-13.64 dB, the range ratio 3.135 and THD at 15 Hz 2.00%, and at 0.54 V
-5.36 dB, 4.271 and 1.83% ("Corner crossings", section 4, extracted). The
crossings now include tt and ss at 70 C at both supplies with typical
passives and run ``ac``, ``thd60`` and ``thd15`` at every crossing. Three
attempts to cancel the junctions' load with replica junctions on the
mirrors' references restored the gains in part but raised THD at 70 C, and
would miss THD at 15 Hz at ff_hot, which is met there only because the
output has fallen ("Attempts: junction rows at 70 C"). The design is
unchanged, and every row missed at 70 C is listed in ``signoff/pending``
with its figures.

33 Start-up from preset nodes
=============================

The ``startup`` bench runs its transient with uic, and it also carried the
nodeset on X, the outputs and the four input bulks that the other benches
use to find their operating point. ngspice takes a nodeset as the starting
state of a uic transient, so the power-up began with those nodes already at
VCM, and the start-up times (1.80, 2.92 and 1.81 ms at tt, ss_cold and
ff_hot) described no power-up from zero. Without the nodeset the times are
5.94, 8.32 and 2.05 ms (``signoff sim signoff/lowpass.toml startup
--corner tt,ss_cold,ff_hot`` at commit a471010, extracted). The bench now
presets no node.
