==========
OTA layout
==========

The drawn core is the subcircuit ``ota`` of ``circuits/ota.sp``: the
two-input OTA with its four input capacitors, pseudo-resistors and CMFB
halves. ``layout/ota.py`` reads every instance's W, L and nets from the
netlist, places the devices from those sizes and writes
``build/gds/ota.gds`` with the top cell ``ota`` (``make layout``). It also
writes every finger's gate position and diffusion-end distances (sa, sb) to
``build/gds/ota_fingers.json`` for the stress review run. The plot in
``doc/ota_layout.png`` is generated from the GDS by ``layout/render.py``
(``make layout-png``).

The cell measures 80.0 x 338.8 um, 27,089 um2 (``make layout`` prints it, and
``signoff run signoff/ota.toml`` reports ota.area_um2). The drawing before
this one measured 208.2 x 193.3 um, 40,233 um2: the redraw takes a third off.
Drawing the vcm halves common-centroid (design review R26) widened the vcm
wells and the deep n-well by 1.8 um at most and left the outline as it was.

1 Floorplan
===========

The devices sit in horizontal bands stacked on one vertical axis. A band is a
row of blocks (a diffusion group with its well and tap ring); every source and
drain strip is strapped in met1 to a met2 track above the band, and every gate
to a track below it. Tracks reach a column of met3 spines on the axis. The
spines run in a written order, mirrored about vss with bp's side on the left:
every net of the left side (bp, inp1, inp2, s2, d2, t2, m8, m7, m5, m16, m15,
r2, r1, outp, senp) has its counterpart at the same distance to the right.
The four 2 pF MIM capacitors form a 2 x 2 common-centroid array at the top,
bp's plates on one diagonal and bn's on the other.

The bands are listed from the bottom of the cell to the top.

.. list-table::
   :header-rows: 1
   :widths: 22 38 10 30

   * - Band
     - Devices (finger W x L, um)
     - Fingers
     - Well
   * - NMOS mirror tops, two rows
     - xm3t, xm5t, xm6t, xm8t, xm4t0 to xm4t2, xm7t0 to xm7t2 (16 x 4)
     - 20
     - substrate, p-tap ring on vss
   * - NMOS reference halves
     - xm3, xm5, xm6, xm8 halves (1.26 x 8)
     - 8
     - p-well on vcm in deep n-well
   * - NMOS output halves
     - xm7a*, xm4a* and xm4b*, xm7b* (1.26 x 5.33)
     - 4 + 4
     - p-wells on senp and senn in the same deep n-well
   * - PMOS halves
     - xm14a*, xm16a*; xm13, xm15 halves; xm14b*, xm16b* (1.26 x 1)
     - 6 + 4 + 6
     - n-wells on senp, vcm and senn
   * - Pair current sources
     - xmbt, xmbb, xm9t, xm9b, xm10t, xm10b (16 x 8 and 16 x 4)
     - 12
     - n-well on vdd
   * - PMOS mirror tops, two rows
     - xm13t, xm15t, xm14t0 to xm14t2, xm16t0 to xm16t2 (16 x 8)
     - 16
     - n-well on vdd
   * - Input pair, lower row
     - bn and bp islands of xm1, xm2, xm11, xm12 (10 x 2)
     - 6
     - n-wells on bn and bp, in a p-tap guard ring on vss
   * - Input pair, upper row, and pseudo-resistors
     - bp and bn islands; xpr1 to xpr4 legs (40 x 0.5) beside them
     - 6; 8
     - n-wells on bp, bn and r1 to r4, in the same kind of guard ring

The pseudo-resistors are folded into the pair's guard ring, two on each side
of the upper islands. Each leg is one finger, so that its source junctions,
which set its resistance, keep the size that the schematic gives them.

2 Matching
==========

The layout build prints the centroid of every matched group and stops where
two sides of a pair or a mirror differ by more than 0.05 um. The CMFB halves
are matched as each mirror's halves against its twin mirror's. In this
drawing every group except the NMOS halves of one sense well lies on the
axis (x = 0.000 um), at one height per group:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Group
     - Sides
     - Centroid (x, y um)
   * - Input pair; auxiliary pair
     - xm1 and xm2; xm11 and xm12
     - (0, 214.09)
   * - Pair current sources
     - xm9, xm10 and xmb
     - (0, 119.81)
   * - NMOS mirrors at d1 and d2
     - xm3t, xm6t, xm4t and xm5t, xm8t, xm7t
     - (0, 26.64)
   * - PMOS mirrors at t1 and t2
     - xm13t, xm14t and xm15t, xm16t
     - (0, 161.61)
   * - NMOS vcm halves
     - xm3 and xm5; xm6 and xm8
     - (0, 71.96)
   * - NMOS output halves, both sense wells
     - xm4 and xm7
     - (0, 84.92)
   * - NMOS halves on senp; on senn
     - xm4a and xm7a; xm4b and xm7b
     - (-13.085, 84.92); (13.085, 84.92)
   * - PMOS vcm halves
     - xm13 and xm15
     - (0, 99.78)
   * - PMOS output halves, both sense wells
     - xm14 and xm16
     - (0, 99.78)

The input pair is a 2 x 2 quad of islands (bp and bn above, bn and bp
below), each one diffusion with the auxiliary finger at its outer end. The
mirror tops lie in two rows, every finger a diffusion of its own; the lower
row is the upper row reversed, so every unit is centred between the rows and
each self-cascode mirror's reference and output tops interleave about one
centre. The pair current sources are split in halves, xm9 and xm10 common
centroid about xmb.

The vcm halves lie in diffusions of two fingers, one half of each twin on a
shared source strip. The NMOS row runs xm3 xm5, xm6 xm8, xm8 xm6, xm5 xm3
(A B B A about the row's centre), so all four mirrors' halves share the
centroid, and the PMOS row runs xm13 xm15, xm15 xm13. In one diffusion an
A B B A order would put one side's halves at both ends, against the
diffusion-end rule below. The PMOS vcm well sits between the two PMOS sense
wells, and the senn well repeats the senp well's order with xm14 and xm16
exchanged, so the two output mirrors share a centroid over the two wells.

Three kinds of group cannot be common-centroid in this drawing. The build
prints them under "apart by design" and does not check them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Group
     - Apart (um)
     - Reason
   * - NMOS senp halves against senn halves, xm4 and xm7 alike
     - 26.17
     - Each sense net has its own p-well, and the two wells sit side by
       side as mirror images about the axis. Split into two wells each,
       a well of two halves could not end in the own output's drain strips
       on both sides (section 3).
   * - PMOS senp halves against senn halves, xm14 and xm16
     - 21.60, 20.74
     - One n-well per sense net, as for the NMOS halves; three halves a
       side do not split evenly between two wells.
   * - PMOS xm14 against xm16 within one sense well
     - 0.43
     - Three halves a side in one diffusion cannot be placed symmetrically.
       The senn well's exchanged order cancels this third of a finger pitch
       over each mirror.

A gradient along the row acts alike on the two output mirrors' senp halves,
which share the senp well's centroid (in the PMOS wells to within 0.43 um,
of opposite sign in the two wells), and alike on their senn halves. It
therefore scales both output currents together and leaves no offset between
the outputs, which the matched groups guard.

Diffusion ends (design review R8). The kit's models give a finger near a
diffusion end more current, and Magic extracts no sa or sb, so the drawing
gives both sides of every pair and mirror the same end shares, finger by
finger (``build/gds/ota_fingers.json``):

- every top finger has both ends at 0.29 um, reference and output alike;
- the input pair fingers have one end at 0.29 um and one at 2.58 um on both
  sides;
- in the vcm p-well and the PMOS vcm n-well every half ends its two-finger
  diffusion with its own drain strip, 0.29 um from one end and 8.58 um (NMOS)
  or 1.58 um (PMOS) from the other;
- in the sense p-wells the order is xm7 xm4 xm4 xm7 on senp and xm4 xm7 xm7
  xm4 on senn: xm4 and xm7 each end two of their four halves (section 3 gives
  the reason for this order);
- in the PMOS sense wells xm14 and xm16 each end one of three halves per
  well, on both wells.

``make layout`` compares the end shares of the sides of every matched group,
weighted by width, and stops where they differ. The NMOS groups of one sense
well are left out of that comparison, because the other well balances them.

The review run "R8" of ``review/run.sh`` puts every drawn finger's sa and sb
into a copy of the schematic (``review/stress.py``) and runs ``ota_offset``
at tt. The OTA's differential output moves from -0.018 to +0.074 mV in the
300 Hz range and from -0.010 to +0.109 mV in the 75 Hz range (``ota_offset``,
tt, schematic, without and with the drawn sa and sb, commit eb47bbf). The
same run gave +0.058 to +0.068 mV and +0.004 to +0.024 mV with the vcm
halves drawn A A B B, and the design review measured +0.17 to -3.84 mV on
the drawing before the redraw.

Bulks as mirror images (R10). ``review/coupling.py`` reads the extracted
netlist (``signoff extract signoff/ota.toml ota``) and prints each bulk's
coupling to every input and output:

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

Every coupling of bp agrees with bn's within 3%. The pair's track levels are
written so that a level holds a net and its counterpart where their tracks do
not meet, with a vss track between the bp and bn tracks where they do.

3 Sense-well order
==================

Each NMOS sense p-well holds two halves of each output sink's mirror, on one
diffusion of four fingers and five strips. The strips that end the diffusion
are the drains of the mirror that sinks from the well's own output (xm7, the
outp sink, on senp; xm4 on senn). The well, forward biased against every n+
strip in it, drives junction current into those drains; that current enters
the same output's mirror and lowers its sink current by about what the
output gives to the well, so the two partly cancel. With vss strips at the
ends instead, THD at 15 Hz is 1.45% and the 75 Hz range's 1 Hz gain
-1.07 dB; with the own-output drains at the ends, 1.37% and -0.76 dB (thd15
and ac at tt, schematic). The other orders tried are listed in "Attempts:
distortion at 15 Hz", "Attempt 4: the redrawn OTA", section 2.

The PMOS sense wells follow the same rule as far as their count allows. With
three halves a side, the diffusion is ended by a drain strip of the well's
own output mirror (xm14 on senp, xm16 on senn) and one of the other mirror.

4 Wells, rings and contacts
===========================

Every well, p-well and the substrate block of the NMOS tops has a tap ring on
its own net, with a row of contacts along each side under a met1 strap, and
each ring's tie to its track lands on two vias (design review R11). The
deep n-well reaches 2 um past its three p-wells and carries an n-tap ring on
vdd. The floating wells, whose diodes sit in ``ota_wells`` of
``circuits/wells.sp``, are drawn as follows; ``make layout`` prints these
figures and stops if ``circuits/wells.sp`` differs from them.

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
     - 31.0
     - 24.0
   * - dnsenp, dnsenn
     - senp, senn
     - ps2nw
     - 37.3 each
     - 27.4 each
   * - dpvcm
     - vcm
     - pw2dn
     - 267.6
     - 149.9
   * - dpsenp, dpsenn
     - senp, senn
     - pw2dn
     - 92.8 each
     - 56.9 each
   * - ddnw
     - vdd
     - ps2dn
     - 1557.7
     - 191.8

The bp and bn figures are the sums of their two islands. The ddnw figures are
those of the deep n-well alone.

5 Verification
==============

``signoff run signoff/ota.toml`` ended SIGNOFF PASS on the drawing with the
vcm halves in A A B B order:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Check
     - Run
     - Result
   * - drc
     - KLayout deck ``sky130A_mr.drc`` and Magic ``drc(full)``
     - 0 errors in both
   * - lvs
     - Magic extraction, Netgen
     - circuits match uniquely
   * - faults
     - ``tests/faults/crossed_pair.patch`` (xm1b and xm2b swap islands),
       built by ``make layout``
     - caught by lvs
   * - spec
     - ``ota_cm`` on the extracted netlist at tt, ss_cold and ff_hot
     - met at every corner

The density and antenna rules are not run on this cell. On the present
drawing drc, lvs and pex were run alone (``--only drc,lvs,pex``, commit
eb47bbf): no DRC violation, and 74 devices and 19 ports match. The whole
configuration was not rerun for it.

The ``ota_cm`` testbench wires the OTA as the filter's second integrator with
its capacitors, load and well diodes, biased by ``circuits/bias.sp``. The
output common mode from VCM at the end of a 50 ms transient in each range
(``ota_cm``, extracted, run by ``signoff run signoff/ota.toml``; limit 25 mV
on the worst range):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 300 Hz range (mV)
     - 75 Hz range (mV)
     - error_mv, before the redraw (mV)
   * - tt
     - 10.95
     - 11.16
     - 9.58
   * - ss_cold
     - 9.43
     - 10.22
     - 9.14
   * - ff_hot
     - 1.88
     - -2.66
     - 9.95

The table comes from the A A B B drawing. On the present drawing ``ota_cm``
gives 10.84 mV in the 300 Hz range and 10.71 mV in the 75 Hz range at tt
(extracted, commit eb47bbf), and the filter's ``cm`` bench gives a
cm_error of 10.84 mV (tt, extracted OTA, same commit). The ss_cold and
ff_hot rows were not rerun.

6 Junction areas
================

Magic gives each device the full perimeter of its diffusion strips, gate
edges included, and splits a strip shared by two fingers equally between
them. The schematic carries the as, ad, ps and pd that the drawing gives, so
that a schematic run sees the same junctions as an extracted one.
``review/junctions.py`` groups the devices of ``circuits/ota.sp`` and of the
extracted netlist by gate, bulk, model, length and source and drain nets,
sums widths and junctions over fingers, and compares: all 42 groups agree
within 0.001 um2 and um.

A strip's junction is the same whether it ends a diffusion or lies between
two gates (0.3654 um2 and 3.1 um for a 1.26 um finger), so a diffusion of n
halves always carries n + 1 strips. A dummy gate at each end, with its outer
strip tied to the well, adds the dummy's strip at zero bias but leaves the
halves' own strips as they were. What such dummies did is recorded in
"Attempts: distortion at 15 Hz", "Attempt 4: the redrawn OTA", section 2
(variants 8 to 10).
