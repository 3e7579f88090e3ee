==========
OTA layout
==========

The drawn core is the subcircuit ``ota`` of ``circuits/ota.sp``: the
two-input OTA with its four input capacitors, pseudo-resistors and CMFB
halves, with output mirrors of gain 4. ``layout/ota.py`` reads every
instance's W, L and nets from the netlist, places the devices from those
sizes and writes ``build/gds/ota.gds`` with the top cell ``ota`` (``make
layout``). Every instance that is drawn as two fingers carries nf=2 in the
netlist, because the kit's models do not scale with W alone ("Failures",
section 26). It also writes every finger's gate position and diffusion-end
distances (sa, sb) to ``build/gds/ota_fingers.json`` for the stress review
run. The plot in ``doc/ota_layout.png`` is generated from the GDS by
``layout/render.py`` (``make layout-png``).

The cell measures 93.6 x 367.9 um, 34,435 um2 (``make layout`` and
``signoff run signoff/ota.toml``, ota.area_um2, commit a690cb2). The drawing
of commit eb1264d measured 93.6 x 367.0 um, 34,351 um2, and that of commit
eb47bbf, with output gain 3, 80.0 x 338.8 um, 27,089 um2. Section 1.1 gives
where the 84 um2 and the 7,346 um2 were added.

1 Floorplan
===========

The devices sit in horizontal bands stacked on one vertical axis. A band is a
row of blocks (a diffusion group with its well and tap ring). Every source
and drain strip is strapped in met1 to a met2 track above the band, and every
gate to a track below it. Tracks reach a column of met3 spines on the axis.
The spines run in a written order, mirrored about vss with bp's side on the
left, so every net of the left side (bp, inp1, inp2, s2, d2, t2, m8, m7, m5,
m16, m15, r2, r1, outp, senp) has its counterpart at the same distance to
the right. The four 2 pF MIM capacitors form a 2 x 2 common-centroid array
at the top, bp's plates on one diagonal and bn's on the other.

The bands are listed below from the bottom of the cell to the top
(``make layout``, commit a690cb2).

.. list-table::
   :header-rows: 1
   :widths: 22 38 10 30

   * - Band
     - Devices (finger W x L, um)
     - Fingers
     - Well
   * - NMOS mirror tops, two rows
     - xm3t, xm5t, xm6t, xm8t, xm4t0 to xm4t3, xm7t0 to xm7t3 (16 x 4)
     - 24
     - substrate, p-tap ring on vss
   * - NMOS vcm halves, four bands of one row each
     - xm3, xm5, xm6, xm8 halves, two fingers each (0.96 x 20)
     - 16
     - four p-wells on vcm in the deep n-well
   * - NMOS output halves
     - xm7a*, xm4a* and xm4b*, xm7b* (1.26 x 6.3)
     - 4 + 4
     - p-wells on senp and senn in the same deep n-well
   * - PMOS halves
     - xm14a0, xm16a0 (0.84 x 0.35); xm13, xm15 halves, two fingers each
       (1.26 x 2.1); xm16b0, xm14b0 (0.84 x 0.35)
     - 2 + 8 + 2
     - n-wells on senp, vcm and senn
   * - Pair current sources
     - xmbt, xmbb, xm9t, xm9b, xm10t, xm10b (16 x 8 and 16 x 4)
     - 12
     - n-well on vdd
   * - PMOS mirror tops, two rows
     - xm13t, xm15t, xm14t0 to xm14t3, xm16t0 to xm16t3 (16 x 8)
     - 20
     - n-well on vdd
   * - Input pair, lower row
     - bn and bp islands of xm1, xm2, xm11, xm12 (10 x 2)
     - 6
     - n-wells on bn and bp, in a p-tap guard ring on vss
   * - Input pair, upper row, and pseudo-resistors
     - bp and bn islands; xpr1 to xpr4 legs (40 x 0.5) beside them
     - 6; 8
     - n-wells on bp, bn and r1 to r4, in the same kind of guard ring

Each 32 um top is folded into two fingers of 16 um, one in each row. A vcm
diffusion of four 20 um gates is 81.5 um long, so each NMOS vcm row takes a
band and a p-well of its own. The pseudo-resistors are folded into the
pair's guard ring, two on each side of the upper islands. Each leg is one
finger, so that its source junctions, which set its resistance, keep the
size that the schematic gives them.

1.1 Area
--------

The cell's width is that of its widest band, and its height the sum of the
bands, their gaps and the capacitor array. The dimensions that changed
against the drawings of commits eb47bbf and eb1264d are listed below,
measured on the placement of ``layout/ota.py`` at each commit. The height
of a band includes its gap to the band below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Dimension
     - eb47bbf (um)
     - eb1264d (um)
     - a690cb2 (um)
     - Cause
   * - Cell width
     - 80.0
     - 93.6
     - 93.6
     - set by the pair current sources' band (79.5 um) at eb47bbf and by
       the PMOS mirror tops' band since
   * - PMOS mirror tops' band, width
     - 74.7
     - 93.1
     - 93.1
     - four output tops a side instead of three, two more 16 x 8 fingers a
       row
   * - NMOS vcm halves, height with the deep n-well's clearance
     - 17.7
     - 46.3
     - 46.7
     - four bands instead of one of 10.0 um, because a row of four 20 um
       gates is 81.5 um long. A band is 8.1 um high with 0.84 um fingers
       and 8.3 um with 0.96 um fingers.
   * - PMOS halves' band, height
     - 17.0
     - 16.5
     - 17.0
     - set by the widest finger, 1.26 um at eb47bbf, 0.84 um (sense
       halves) at eb1264d and 1.26 um (vcm fingers) at a690cb2
   * - Every other band and the capacitor array, height
     - 304.2
     - 304.2
     - 304.2
     - unchanged
   * - Cell height
     - 338.8
     - 367.0
     - 367.9
     -

The 84 um2 added since commit eb1264d are 0.9 um of height at the full
width. The vcm halves were resized to their drawn fingers, because the kit's
models give a narrow finger a different current per width than one device
of the full width ("Failures", section 26). Each NMOS half went from two
0.84 um to two 0.96 um fingers (1.92 x 20 um), which adds 0.12 um to each of
the four vcm bands, and each PMOS half from two 0.63 x 1.33 um to two
1.26 x 2.1 um fingers, which adds 0.42 um to the PMOS halves' band. The
longer PMOS gates widen that band from 26.0 to 32.1 um.

Against commit eb47bbf, the added width accounts for about 4,600 um2 at the
former height and the added height for about 2,700 um2 at the new width.
The NMOS mirror tops' band grew from 52.7 to 63.1 um, the NMOS vcm rows are
83.4 um wide and the PMOS halves' band 32.1 um, so none of them sets the
width.

2 Matching
==========

The layout build prints the centroid of every matched group and stops where
two sides of a pair or a mirror differ by more than 0.05 um. The CMFB halves
are matched as each mirror's halves against its twin mirror's. Every group
except the NMOS halves of one sense well lies on the axis (x = 0.000 um), at
one height per group, as listed below (``make layout``, commit a690cb2).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Group
     - Sides
     - Centroid (x, y um)
   * - Input pair; auxiliary pair
     - xm1 and xm2; xm11 and xm12
     - (0, 243.170)
   * - Pair current sources
     - xm9, xm10 and xmb
     - (0, 148.890)
   * - NMOS mirrors at d1 and d2, output sides
     - xm3t, xm6t, xm4t and xm5t, xm8t, xm7t; xm4t and xm7t
     - (0, 26.640)
   * - PMOS mirrors at t1 and t2, output sides
     - xm13t, xm14t and xm15t, xm16t; xm14t and xm16t
     - (0, 190.690)
   * - NMOS vcm halves
     - xm3 and xm5; xm6 and xm8
     - (0, 87.200)
   * - NMOS output halves, both sense wells
     - xm4 and xm7
     - (0, 114.000)
   * - NMOS halves on senp; on senn
     - xm4a and xm7a; xm4b and xm7b
     - (-15.025, 114.000); (15.025, 114.000)
   * - PMOS vcm halves
     - xm13 and xm15
     - (0, 128.860)
   * - PMOS output halves, both sense wells
     - xm14 and xm16
     - (0, 128.650)

The input pair is a 2 x 2 quad of islands (bp and bn above, bn and bp
below), each one diffusion with the auxiliary finger at its outer end. The
mirror tops lie in two rows, every finger a diffusion of its own. The lower
row is the upper row reversed, so every unit is centred between the rows and
each self-cascode mirror's reference and output tops interleave about one
centre. The pair current sources are split in halves, xm9 and xm10 common
centroid about xmb.

Each vcm half is drawn as two fingers of half width on either side of its
own drain strip, and each diffusion holds one half of each twin, so it reads
S f D f S f D f S and ends in source strips. The four NMOS rows run xm3 xm5,
xm6 xm8, xm8 xm6, xm5 xm3 from the bottom. That is A B B A across the bands,
so all four mirrors' halves share the centroid of the four rows. The PMOS
vcm n-well holds two such diffusions side by side, xm13 xm15 and xm15 xm13,
and sits between the two PMOS sense wells.

Three kinds of group cannot be common-centroid in this drawing. The build
prints them under "apart by design" and does not check them. They are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Group
     - Apart (um)
     - Reason
   * - NMOS senp halves against senn halves, xm4 and xm7 alike
     - 30.050
     - Each sense net has its own p-well, and the two wells sit side by
       side as mirror images about the axis. Split into two wells each,
       a well of two halves could not end in the own output's drain strips
       on both sides (section 3).
   * - PMOS senp half against senn half, xm14 and xm16
     - 29.310, 28.030
     - One n-well per sense net, as for the NMOS halves, with one half of
       each output mirror in each well. The PMOS vcm n-well lies between
       the two, so its longer gates moved them apart from 23.150 and
       21.870 um.
   * - PMOS xm14 against xm16 within one sense well
     - 0.640
     - A well holds one half of each mirror on a shared vdd strip, so the
       two gates are one pitch apart (0.35 um gate and 0.29 um strip). The
       senn well takes the senp well's order with the roles exchanged,
       which makes it the senp well's mirror image about the axis. xm14
       lies outside xm16 in both wells, and each mirror's two halves centre
       on the axis.

A gradient along the row acts alike on the two output mirrors' senp halves,
which share the senp well's centroid (in the PMOS wells to within 0.64 um,
of opposite sign in the two wells), and alike on their senn halves. It
therefore scales both output currents together and leaves no offset between
the outputs, which the matched groups guard.

2.1 Diffusion ends (R8)
-----------------------

The kit's models give a finger near a diffusion end more current, and Magic
extracts no sa or sb. The drawing therefore gives both sides of every pair
and mirror the same end shares, finger by finger. The distances from each
gate edge to the two ends of its diffusion are listed below
(``build/gds/ota_fingers.json``, commit a690cb2).

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Group
     - Order in each diffusion
     - Gate to the diffusion ends (um)
   * - NMOS and PMOS mirror tops
     - one finger a diffusion
     - 0.29 and 0.29, every finger
   * - Input pair
     - auxiliary finger at the outer end of each island, then two main
       fingers
     - main sides 0.29 and 4.87 for one finger an island and 2.58 and 2.58
       for the other; auxiliary fingers 0.29 and 4.87
   * - Pair current sources
     - xm9t xm9b xm10b xm10t, xmbt xmbb xmbb xmbt, xm10t xm10b xm9b xm9t
     - tops 0.29 and 17.16, bottoms 8.58 and 12.87
   * - NMOS vcm halves
     - S f D f S f D f S, source strips on vss at both ends
     - outer finger 0.29 and 61.16, inner finger 20.58 and 40.87, every
       half
   * - PMOS vcm halves
     - S f D f S f D f S, source strips on vdd at both ends
     - outer finger 0.29 and 7.46, inner finger 2.68 and 5.07, every half
   * - NMOS sense halves
     - xm7 xm4 xm4 xm7 on senp, xm4 xm7 xm7 xm4 on senn
     - end fingers 0.29 and 20.06, inner fingers 6.88 and 13.47; over the
       two wells xm4 and xm7 each have two of each
   * - PMOS sense halves
     - xm14 xm16 on senp, xm16 xm14 on senn, on a shared vdd strip
     - 0.29 and 0.93, every half

``make layout`` compares the end shares of the sides of every matched group,
weighted by width, and stops where they differ. The NMOS groups of one sense
well are left out of that comparison, because the other well balances them.
The build also stops where a vcm diffusion ends in a drain strip. A drain
strip at an end has three sidewalls in the vcm well, and at 70 C it carries
the well's junction current into the mirror node ("Failures", section 22).
It stops as well where an instance is drawn in another number of fingers
than the nf that the schematic gives it, because the kit's models do not
scale with width alone ("Failures", section 26).

The review run "R8" of ``review/run.sh`` puts every drawn finger's sa and sb
into a copy of the schematic (``review/stress.py``, 66 instances split into
112 fingers) and runs ``ota_offset`` at tt. Each finger becomes an instance
of its own with nf=1. The ``ota_offset`` testbench wires the OTA as
``ota_cm`` does but still carries five 2 pF units of C2 a side, against
eleven in ``ota_cm``. The OTA's differential output is listed below
(``ota_offset``, tt, schematic, commit a690cb2). The last row is the same
variant with sa and sb removed again, a run outside ``review/run.sh``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Schematic
     - 300 Hz range (mV)
     - 75 Hz range (mV)
   * - As designed, no sa or sb
     - +0.069
     - -0.020
   * - With the drawn sa and sb
     - -0.019
     - -0.196
   * - Split into the drawn fingers, no sa or sb
     - -0.096
     - -0.040

The drawn sa and sb move the output by -0.088 and -0.177 mV against the
schematic as designed. The split alone moves it by -0.165 and -0.021 mV,
so the diffusion ends themselves account for +0.077 and -0.156 mV. At
commit eb1264d the same run moved the output by +0.034 and +0.087 mV,
when the schematic still gave each vcm half one device of the full width.

2.2 Bulks as mirror images (R10)
--------------------------------

``review/coupling.py`` reads the extracted netlist (``signoff extract
signoff/ota.toml ota``) and prints each bulk's coupling to every input and
output. The figures are listed below (extracted, commit a690cb2).

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 16 16

   * - bp to
     - fF
     - bn to
     - fF
     - bn / bp
   * - inp1
     - 91.09
     - inn1
     - 91.18
     - 1.001
   * - inp2
     - 98.17
     - inn2
     - 98.06
     - 0.999
   * - inn1
     - 0.202
     - inp1
     - 0.205
     - 1.016
   * - inn2
     - 0.274
     - inp2
     - 0.282
     - 1.029
   * - outp, outn
     - 0.000
     - outn, outp
     - 0.000
     - 1.000

Every coupling of bp agrees with bn's within 3%. The pair's bands did not
change with the vcm halves, and neither did these figures. The pair's track
levels are written so that a level holds a net and its counterpart where
their tracks do not meet, with a vss track between the bp and bn tracks
where they do.

3 Sense-well order
==================

Each NMOS sense p-well holds two halves of each output sink's mirror, on one
diffusion of four fingers and five strips. The strips that end the diffusion
are the drains of the mirror that sinks from the well's own output (xm7, the
outp sink, on senp, and xm4 on senn). The well, forward biased against every
n+ strip in it, drives junction current into those drains. That current
enters the same output's mirror and lowers its sink current by about what
the output gives to the well, so the two partly cancel. The orders tried,
with their THD at 15 Hz and 1 Hz gains, are listed in "Attempts: distortion
at 15 Hz", "Attempt 4: the redrawn OTA", section 2 (variants 3 to 5).

Each PMOS sense n-well holds one half of each output mirror, on one
diffusion of two fingers and three strips: the drain of the well's own
output mirror (xm14 on senp, xm16 on senn) at one end, the shared vdd
source, and the other mirror's drain at the other end. Three strips are the
fewest with which both output mirrors sense both outputs, and the p+
strips on the outputs set most of the junction term of THD at 15 Hz ("Attempts:
distortion at 15 Hz", "Attempt 5: output gain four, narrow PMOS", sections
2 and 3).

4 Wells, rings and contacts
===========================

Every well, p-well and the substrate block of the NMOS tops has a tap ring on
its own net, with a row of contacts along each side under a met1 strap, and
each ring's tie to its track lands on two vias (design review R11). The
deep n-well reaches 2 um past its six p-wells (four on vcm, one each on
senp and senn) and carries an n-tap ring on vdd. The ring is tied to vdd on
both sides in the gap below the sense p-wells, on two vias at each tie.

The floating wells, whose diodes sit in ``ota_wells`` of
``circuits/wells.sp``, are listed below. ``make layout`` prints these
figures and stops if ``circuits/wells.sp`` differs from them (commit
a690cb2, every row the same in both).

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 16 16

   * - Diode
     - Well net
     - Kit diode
     - Area (um2)
     - Perimeter (um)
   * - dbp, dbn
     - bp, bn
     - ps2nw
     - 226.5 each
     - 86.2 each
   * - dr1 to dr4
     - r1 to r4
     - ps2nw
     - 160.2 each
     - 92.5 each
   * - dnvcm
     - vcm
     - ps2nw
     - 83.5
     - 51.9
   * - dnsenp, dnsenn
     - senp, senn
     - ps2nw
     - 11.6 each
     - 13.6 each
   * - dpvcm
     - vcm
     - pw2dn
     - 1153.6
     - 694.5
   * - dpsenp, dpsenn
     - senp, senn
     - pw2dn
     - 107.3 each
     - 64.6 each
   * - ddnw
     - vdd
     - ps2dn
     - 4350.0
     - 274.3

The bp and bn figures are the sums of their two islands, and the dpvcm
figures the sums of the four vcm p-wells. The ddnw figures are those of the
deep n-well alone (87.4 x 49.8 um).

5 Verification
==============

``signoff run signoff/ota.toml`` ended SIGNOFF PASS at commit a690cb2. Its
checks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Check
     - Run
     - Result
   * - drc
     - KLayout deck ``sky130A_mr.drc`` and Magic ``drc(full)``
     - 0 errors in both
   * - lvs
     - Magic extraction, Netgen
     - 70 devices and 19 ports match, circuits match uniquely
   * - pex
     - Magic extraction, parasitics = "c"
     - 3455 fF of wiring capacitance, no resistors
   * - spec
     - ``ota_cm`` on the extracted netlist at tt, ss_cold and ff_hot
     - met at every corner, 7.27 to 15.34 mV
   * - faults
     - ``tests/faults/crossed_pair.patch`` (xm1 and xm2 swap islands),
       built by ``make layout``
     - caught by lvs
   * - area
     - ota.area_um2
     - 34,435 um2

The density and antenna rules are not run on this cell, wire resistance is
not extracted, and ``ota_cm`` is not run under mismatch. The bias unit, the
load and the C2 units of ``ota_cm`` are schematic devices (51 kit devices in
no layout).

The ``ota_cm`` testbench wires the drawn OTA as the filter's second
integrator, with its sense taps on its own outputs, its well diodes, eleven
2 pF units of C2 a side as in the filter and a 2 pF load between the
outputs, biased by ``circuits/bias.sp``. It measures the output common mode
less VCM at the end of a 50 ms transient in each range, and error_mv is the
larger magnitude of the two (limit 25 mV). The figures are listed below
(``ota_cm``, extracted, commit a690cb2).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 300 Hz range (mV)
     - 75 Hz range (mV)
     - error_mv (mV)
   * - tt
     - +12.89
     - +15.34
     - 15.34
   * - ss_cold
     - +7.02
     - +10.15
     - 10.15
   * - ff_hot
     - +7.27
     - +2.94
     - 7.27

The output common mode lies above VCM in both ranges at every corner. At
commit eb1264d, with five C2 units and the former vcm halves, it lay 6.69 to
15.74 mV below VCM.

6 Junction areas
================

Magic gives each device the full perimeter of its diffusion strips, gate
edges included, and splits a strip shared by two fingers equally between
them. The schematic carries the as, ad, ps and pd that the drawing gives, so
that a schematic run sees the same junctions as an extracted one. A vcm
half's drain strip lies between its own two fingers, so the half carries
the whole strip as its drain, and its source the end strip and half of the
shared middle strip. ``review/junctions.py`` groups the devices of
``circuits/ota.sp`` and of the extracted netlist by gate, bulk, model,
length and source and drain nets, sums widths and junctions over fingers,
and compares them within 0.001 um2 and um. All 42 groups agree, with 0
figures apart (extracted, commit a690cb2).

A strip's junction is the same whether it ends a diffusion or lies between
two gates (0.3654 um2 and 3.1 um for a 1.26 um finger), so a diffusion of n
fingers always carries n + 1 strips. A dummy gate at each end, with its
outer strip tied to the well, adds the dummy's strip at zero bias but leaves
the halves' own strips as they were. What such dummies did is recorded in
"Attempts: distortion at 15 Hz", "Attempt 4: the redrawn OTA", section 2
(variants 8 to 10).
