==========
OTA layout
==========

The drawn core is the subcircuit ``ota`` of ``circuits/ota.sp``: the
two-input OTA with its four input capacitors, pseudo-resistors and CMFB
halves. ``layout/ota.py`` reads every instance's W, L and nets from the
netlist, places the devices from those sizes and writes
``build/gds/ota.gds`` with the top cell ``ota`` (``make layout``). The cell
measures 208.2 x 193.3 um (40,233 um2; ``make layout`` prints it, and signoff
reports ota.area_um2). The plot in ``doc/ota_layout.png`` is
generated from the GDS by ``layout/render.py`` (``make layout-png``).

1 Floorplan
===========

The four 31.6 um MIM capacitors form a column on the left. Each bottom plate
(met3) reaches its net through met2, and each pair of top plates (bp, bn)
shares one met4 sheet. To their right, a channel of 35 vertical met3 lines
carries every port and every net with more than one track. The devices sit in
horizontal bands to the right of the channel. Within a band, every source and
drain strip is strapped in met1 to a met2 track above the band, and every
gate to a track below it. The tracks run left into the channel. Ports are
labelled on their met3 lines.

The bands are listed below from the bottom of the cell to the top.

.. list-table::
   :header-rows: 1
   :widths: 22 36 12 30

   * - Band
     - Devices (finger W x L, um)
     - Fingers
     - Well
   * - NMOS mirror tops
     - xm3t, xm5t, xm6t, xm8t, xm4t0 to xm4t2, xm7t0 to xm7t2 (16 x 4)
     - 20
     - substrate, p-tap ring on vss
   * - NMOS reference halves
     - xm3, xm5, xm6, xm8 halves (1.26 x 8)
     - 8
     - p-well on vcm in deep n-well
   * - NMOS output halves
     - xm4a*, xm7a* and xm4b*, xm7b* (1.26 x 5.33)
     - 4 + 4
     - p-wells on senp and senn in the same deep n-well
   * - PMOS halves
     - xm13, xm15 halves, xm14a*, xm16a*, xm14b*, xm16b* (1.26 x 3)
     - 4 + 6 + 6
     - n-wells on vcm, senp and senn
   * - Pair current sources
     - xmbt, xmbb, xm9t, xm9b, xm10t, xm10b (16 x 8 and 16 x 4)
     - 12
     - n-well on vdd
   * - PMOS mirror tops
     - xm13t, xm15t, xm14t0 to xm14t2, xm16t0 to xm16t2 (16 x 8)
     - 16
     - n-well on vdd
   * - Input pair and pseudo-resistors
     - xm1a, xm1b, xm2a, xm2b, xm11, xm12 (10 x 2); xpr1a to xpr4b (40 x 0.5)
     - 12; 8
     - n-wells on bn, bp, bp, bn; n-wells on r1 to r4

The pseudo-resistor legs are drawn as one finger each, so that the source
junctions, which set their resistance, keep the size that the schematic gives
them.

2 Matching
==========

The input pair sits in four n-well islands in one row, in the order bn, bp,
bp, bn. Each island holds two 10 um fingers of its side of the main pair and
one finger of the auxiliary pair at its outer end, all in one diffusion. The
main pair and the auxiliary pair are both common-centroid, and the two bulks
carry equal well areas and equal p+ diffusion (four 10 x 0.29 um strips per
island). The islands are enclosed by a p-tap guard ring on vss.

The other groups are arranged as follows.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Group
     - Order along the band
   * - Pair current sources
     - (xm9t xm9b xm10b xm10t) (xmbt xmbb xmbb xmbt) (xm10t xm10b xm9b xm9t):
       each self-cascode is split in halves, xm9 and xm10 common-centroid
   * - NMOS mirror tops
     - xm4t0 xm7t0 xm7t1 xm3t xm5t xm8t xm6t xm4t1 xm4t2 xm7t2, each a pair
       of fingers with its drain in the middle
   * - PMOS mirror tops
     - xm14t0 xm16t0 xm16t1 xm13t xm15t xm14t1 xm14t2 xm16t2, as the NMOS
       tops
   * - CMFB halves, wells of four
     - A B B A in one diffusion (xm3 xm5 xm5 xm3, xm6 xm8 xm8 xm6,
       xm4 xm7 xm7 xm4, xm13 xm15 xm15 xm13)
   * - CMFB halves, PMOS output wells
     - A B B A A B in one diffusion (xm14 xm16 xm16 xm14 xm14 xm16)

Three units of each output top cannot lie symmetrically in one row. The
centroids of the xm4 and xm7 tops, and of the xm14 and xm16 tops, lie half a
unit pitch on either side of the band's centre.

In each well of four halves, A's drains lie at the two ends of the diffusion
and B's drain in the middle. The NMOS reference halves (xm3, xm6) and the
output halves that they mirror to (xm4) have the same drain junction per half,
and so do xm5, xm8 and xm7. Each NMOS mirror side therefore keeps its current
ratio when the forward-biased bulk junctions conduct at 70 C. In the PMOS
output wells of six halves, only one xm14 and one xm16 half end the diffusion,
so xm14 carries 0.73 um2 of drain junction per well where the reference xm13
would ask for 1.10 um2, and xm16 0.73 um2 where xm15 would ask for 0.55 um2.
The PMOS junctions carry about an eighth of the NMOS ones' current at 70 C,
and ``ota_cm`` on the extracted netlist stays at 9.95 mV at ff_hot. An
arrangement with equal drains for A and B in every well (A B | B A for the
reference halves, A A B B and B B A A for the output halves) breaks that
ratio. On the extracted netlist it gave 31.4 mV in ``ota_cm`` at ff_hot, so
it was not kept.

3 Wells and guard rings
=======================

Every well, p-well and the substrate block of the NMOS tops has a contacted
tap ring on its own net. The deep n-well reaches 2 um past its three p-wells.
Its n-well ring carries an n-tap ring on vdd. The floating wells, whose
diodes sit in ``ota_wells`` of ``circuits/wells.sp``, are drawn as follows
(``layout/ota.py`` prints these figures).

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 16 16

   * - Diode
     - Well net
     - Kit diode
     - Area (um2)
     - Perimeter (um)
   * - dbp
     - bp
     - ps2nw
     - 226.5
     - 86.2
   * - dbn
     - bn
     - ps2nw
     - 226.5
     - 86.2
   * - dr1 to dr4
     - r1 to r4
     - ps2nw
     - 160.2 each
     - 92.5 each
   * - dnvcm
     - vcm
     - ps2nw
     - 57.7
     - 38.2
   * - dnsenp, dnsenn
     - senp, senn
     - ps2nw
     - 82.5 each
     - 51.4 each
   * - dpvcm
     - vcm
     - pw2dn
     - 260.9
     - 146.3
   * - dpsenp, dpsenn
     - senp, senn
     - pw2dn
     - 92.8 each
     - 56.9 each
   * - ddnw
     - vdd
     - ps2dn
     - 1520.8
     - 188.2

The bp and bn figures are the sums of their two islands. The ddnw figures are
those of the deep n-well alone. The 0.4 um of its n-well ring outside it is
tied to vdd and is not modelled.

4 Verification
==============

``signoff run signoff/ota.toml`` passes every check. It takes about 14 s on
three cores. The results are listed below.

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
     - Circuits match uniquely
   * - faults
     - ``tests/faults/crossed_pair.patch`` (xm1b and xm2b swap islands),
       built by ``make layout``
     - caught by lvs
   * - spec
     - ``ota_cm`` on the extracted netlist at tt, ss_cold and ff_hot
     - met at every corner

The density and antenna rules are not run on this cell.

The ``ota_cm`` testbench wires the OTA as the filter's second integrator with
its capacitors, load and well diodes, biased by ``circuits/bias.sp``. Its
figures, the output common mode from VCM at the end of a 50 ms transient in
each range, are listed below (``signoff sim signoff/ota.toml ota_cm --corner
CORNER``, with ``--schematic`` for the last column). The limit is 25 mV on the
worst of both ranges.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 300 Hz range, extracted (mV)
     - 75 Hz range, extracted (mV)
     - error_mv, extracted (mV)
     - error_mv, schematic (mV)
   * - tt
     - 9.52
     - 9.58
     - 9.58
     - 9.58
   * - ss_cold
     - 8.44
     - 9.14
     - 9.14
     - 9.14
   * - ff_hot
     - -2.01
     - -9.95
     - 9.95
     - 9.88

The common mode sits about 9 mV above VCM at tt and ss_cold. The output
halves are shorter than the reference halves (L = 5.33 against 8 um) so that
three tops share four halves per well, and the triode drop that they set
differs slightly from the reference side's.

5 Junction areas
================

Magic gives each device the full perimeter of its diffusion strips, gate
edges included, and splits a strip shared by two fingers equally between
them. The schematic carries the as, ad, ps and pd that the drawing gives, so
that a schematic run sees the same junctions as an extracted one. Grouped by
gate, bulk, model, length and the pair of source and drain nets, with widths
and junctions summed over fingers, all 42 groups of ``circuits/ota.sp`` agree
with ``build/extracted/ota.spice`` (``signoff extract signoff/ota.toml ota``)
within 0.001 um2 and um. Two groups keep an equal split where the drawing
shares unequally:

- the three output tops of each mirror (xm4t, xm7t, xm14t, xm16t) share their
  inner source strips, and the schematic gives each a third of the drawn total
  (7.73 um2 and 54.3 um);
- in each PMOS output n-well, xm14 and xm16 have one half each that ends the
  diffusion with a drain strip of its own (0.3654 um2, 3.1 um) and two halves
  on shared strips (0.1827 um2, 1.55 um); the schematic follows the drawing.

The first schematic gave each CMFB half a perimeter below its width, which
counts no sidewall junction under the kit's model; "Failures", section 12,
records what the drawn sidewalls did to the outputs.
