* ----------------------------------------------------------------------------
* ota.sp  two-input bulk-driven OTA with self-embedded CMFB
* ----------------------------------------------------------------------------
* as, ad, ps and pd are those that Magic extracts from layout/ota.py, where a
* diffusion shared by two fingers is split between them.
* senp and senn are the bulks of the CMFB halves. The level above ties them to
* outp and outn; they are separate pins so that a bench can break the
* common-mode loop at the sense taps.
* bp, bn and r1 to r4 are the floating n-wells of the pair and of the
* pseudo-resistors. They are pins so that the well diodes, which extraction
* does not see, hang on them at the level above (ota_wells).

.subckt ota vdd vss inp1 inn1 inp2 inn2 outp outn vcm vbg ib senp senn
+ bp bn r1 r2 r3 r4

* ----------------------------------------------------------------------------
* Input dividers
* ----------------------------------------------------------------------------
* 2 pF each, about ten times the pair's well and channel capacitance
xcb1    bp   inp1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcb2    bp   inp2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcb3    bn   inn1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcb4    bn   inn2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Pseudo-resistors, back to back with the well on the middle node. Each leg is
* cut off (gate on source) and its p+ junctions set about 3 Tohm at tt, so W
* sets the value. Lower would shorten the bulks' settling but lift the corner
* above 0.1 Hz.
xpr1a   r1   inp1 inp1 r1   sky130_fd_pr__pfet_01v8     w=40   l=0.5 as=11.6   ad=5.8    ps=80.58  pd=40.29
xpr1b   r1   bp   bp   r1   sky130_fd_pr__pfet_01v8     w=40   l=0.5 as=11.6   ad=5.8    ps=80.58  pd=40.29
xpr2a   r2   inp2 inp2 r2   sky130_fd_pr__pfet_01v8     w=40   l=0.5 as=11.6   ad=5.8    ps=80.58  pd=40.29
xpr2b   r2   bp   bp   r2   sky130_fd_pr__pfet_01v8     w=40   l=0.5 as=11.6   ad=5.8    ps=80.58  pd=40.29
xpr3a   r3   inn1 inn1 r3   sky130_fd_pr__pfet_01v8     w=40   l=0.5 as=11.6   ad=5.8    ps=80.58  pd=40.29
xpr3b   r3   bn   bn   r3   sky130_fd_pr__pfet_01v8     w=40   l=0.5 as=11.6   ad=5.8    ps=80.58  pd=40.29
xpr4a   r4   inn2 inn2 r4   sky130_fd_pr__pfet_01v8     w=40   l=0.5 as=11.6   ad=5.8    ps=80.58  pd=40.29
xpr4b   r4   bn   bn   r4   sky130_fd_pr__pfet_01v8     w=40   l=0.5 as=11.6   ad=5.8    ps=80.58  pd=40.29

* ----------------------------------------------------------------------------
* Linearised input pair
* ----------------------------------------------------------------------------
* W/L = 20 keeps the pair deep in weak inversion, where its gm/I moves least
* between the two ranges. The fingers share their diffusions, because every
* p+ edge in the well loads the bulk and weakens the pseudo-resistor divider.

* main pair, two fingers a side
xm1a    d1   vbg  s1   bn   sky130_fd_pr__pfet_01v8_lvt w=20   l=2   as=4.35   ad=2.9    ps=30.87  pd=20.58 nf=2
xm1b    d1   vbg  s1   bn   sky130_fd_pr__pfet_01v8_lvt w=20   l=2   as=4.35   ad=2.9    ps=30.87  pd=20.58 nf=2
xm2a    d2   vbg  s2   bp   sky130_fd_pr__pfet_01v8_lvt w=20   l=2   as=4.35   ad=2.9    ps=30.87  pd=20.58 nf=2
xm2b    d2   vbg  s2   bp   sky130_fd_pr__pfet_01v8_lvt w=20   l=2   as=4.35   ad=2.9    ps=30.87  pd=20.58 nf=2

* auxiliary pair between the sources, one finger a side (m = 0.5)
xm11    s2   vbg  s1   bn   sky130_fd_pr__pfet_01v8_lvt w=20   l=2   as=2.9    ad=5.8    ps=20.58  pd=41.16 nf=2
xm12    s1   vbg  s2   bp   sky130_fd_pr__pfet_01v8_lvt w=20   l=2   as=2.9    ad=5.8    ps=20.58  pd=41.16 nf=2

* ----------------------------------------------------------------------------
* Pair current sources
* ----------------------------------------------------------------------------
* 256 um2 tops, because a 1% mismatch of the two Iset is 9 mV at the input
xmbt    ib   ib   mb   vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8   as=4.64   ad=9.28   ps=32.58  pd=65.16 nf=2
xmbb    mb   ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4   as=4.64   ad=4.64   ps=32.58  pd=32.58 nf=2
xm9t    s1   ib   m9   vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8   as=4.64   ad=9.28   ps=32.58  pd=65.16 nf=2
xm9b    m9   ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4   as=4.64   ad=4.64   ps=32.58  pd=32.58 nf=2
xm10t   s2   ib   m10  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8   as=4.64   ad=9.28   ps=32.58  pd=65.16 nf=2
xm10b   m10  ib   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=4   as=4.64   ad=4.64   ps=32.58  pd=32.58 nf=2

* ----------------------------------------------------------------------------
* NMOS self-cascode mirrors
* ----------------------------------------------------------------------------
* Every triode bottom is split in two halves, in deep n-well with one p-well
* each for vcm, senp and senn. The tops are short (L = 4) so that the mirror
* gate stays near 0.26 V at tt and the pair keeps about 90 mV of source-drain
* voltage. as, ad, ps and pd are those of the drawn OTA.
* The output sinks have gain 4 by four tops, which raises Gm by a third
* against the same junction current on the outputs. The vcm halves set
* most of the offset by their area and the output common mode by their
* width. At 1.92 x 20 um the common mode sits 13 to 15 mV above VCM at tt,
* and every 1% of width moves it by about 1.5 mV.
* Every vcm diffusion ends in vss strips. A drain strip at an end would
* carry the vcm well's junction current into the mirror node, which at 70 C
* moves the output common mode by about -15 mV. Each vcm half is therefore
* drawn as two fingers of half width on either side of its own drain strip.
* nf = 2 wherever a device is drawn as two fingers, because the kit's
* models do not scale with W alone: two 0.84 um fingers carry 10% less than
* one of 1.68 um at the same L.
* In each sense well the drain strips of the mirror that sinks from the
* well's own output end the diffusion (xm7 on senp, xm4 on senn), so that
* the junction current the well drives into them lowers that output's own
* sink current.

* diode at d1, halves on vcm
xm3t    d1   d1   m3   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm3a    m3   d1   vss  vcm  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=20   as=0.4176 ad=0.2784 ps=3.75   pd=2.5  nf=2
xm3b    m3   d1   vss  vcm  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=20   as=0.4176 ad=0.2784 ps=3.75   pd=2.5  nf=2

* diode at d2
xm5t    d2   d2   m5   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm5a    m5   d2   vss  vcm  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=20   as=0.4176 ad=0.2784 ps=3.75   pd=2.5  nf=2
xm5b    m5   d2   vss  vcm  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=20   as=0.4176 ad=0.2784 ps=3.75   pd=2.5  nf=2

* translating sinks into the PMOS diodes
xm6t    t1   d1   m6   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm6a    m6   d1   vss  vcm  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=20   as=0.4176 ad=0.2784 ps=3.75   pd=2.5  nf=2
xm6b    m6   d1   vss  vcm  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=20   as=0.4176 ad=0.2784 ps=3.75   pd=2.5  nf=2
xm8t    t2   d2   m8   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm8a    m8   d2   vss  vcm  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=20   as=0.4176 ad=0.2784 ps=3.75   pd=2.5  nf=2
xm8b    m8   d2   vss  vcm  sky130_fd_pr__nfet_01v8_lvt w=1.92 l=20   as=0.4176 ad=0.2784 ps=3.75   pd=2.5  nf=2

* output sink at outn, gain 4, CMFB halves on senp and senn
xm4t0   outn d1   m4   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm4t1   outn d1   m4   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm4t2   outn d1   m4   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm4t3   outn d1   m4   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm4a0   m4   d1   vss  senp sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.1827 ps=1.55   pd=1.55
xm4a1   m4   d1   vss  senp sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.1827 ps=1.55   pd=1.55
xm4b0   m4   d1   vss  senn sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.3654 ps=1.55   pd=3.1
xm4b1   m4   d1   vss  senn sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.3654 ps=1.55   pd=3.1

* output sink at outp
xm7t0   outp d2   m7   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm7t1   outp d2   m7   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm7t2   outp d2   m7   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm7t3   outp d2   m7   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=4    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm7a0   m7   d2   vss  senp sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.3654 ps=1.55   pd=3.1
xm7a1   m7   d2   vss  senp sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.3654 ps=1.55   pd=3.1
xm7b0   m7   d2   vss  senn sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.1827 ps=1.55   pd=1.55
xm7b1   m7   d2   vss  senn sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.1827 ps=1.55   pd=1.55

* ----------------------------------------------------------------------------
* PMOS self-cascode mirrors
* ----------------------------------------------------------------------------
* The PMOS halves run at a few mV of source-drain voltage, so they carry
* little of the common-mode gain and little of the offset.
* Their p+ strips on the outputs set most of the third harmonic at 15 Hz in
* spite of their small current, so each output n-well holds one narrow half
* of each output mirror: its own mirror's drain at one end, a shared vdd
* strip and the other mirror's drain at the other end. W/L = 2.4 keeps the
* 300 Hz range's headroom at ss_cold.
* The vcm halves are drawn as the NMOS ones, with vdd strips at the ends,
* in fingers of 1.26 um. Fingers of 0.63 um carry twice the current of
* 1.26 um at the same W/L, so the halves are 2 x 1.26 at L = 2.1, which
* carries what one 1.26 x 1.33 finger does.

* diode at t1, halves on vcm in their own n-well
xm13t   t1   t1   m13  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm13a   m13  t1   vdd  vcm  sky130_fd_pr__pfet_01v8_lvt w=2.52 l=2.1  as=0.5481 ad=0.3654 ps=4.65   pd=3.1  nf=2
xm13b   m13  t1   vdd  vcm  sky130_fd_pr__pfet_01v8_lvt w=2.52 l=2.1  as=0.5481 ad=0.3654 ps=4.65   pd=3.1  nf=2

* diode at t2
xm15t   t2   t2   m15  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm15a   m15  t2   vdd  vcm  sky130_fd_pr__pfet_01v8_lvt w=2.52 l=2.1  as=0.5481 ad=0.3654 ps=4.65   pd=3.1  nf=2
xm15b   m15  t2   vdd  vcm  sky130_fd_pr__pfet_01v8_lvt w=2.52 l=2.1  as=0.5481 ad=0.3654 ps=4.65   pd=3.1  nf=2

* output source into outp, gain 4, CMFB halves on senp and senn
xm14t0  outp t1   m14  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm14t1  outp t1   m14  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm14t2  outp t1   m14  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm14t3  outp t1   m14  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm14a0  m14  t1   vdd  senp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.1218 ad=0.2436 ps=1.13   pd=2.26
xm14b0  m14  t1   vdd  senn sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.1218 ad=0.2436 ps=1.13   pd=2.26

* output source into outn
xm16t0  outn t2   m16  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm16t1  outn t2   m16  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm16t2  outn t2   m16  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm16t3  outn t2   m16  vdd  sky130_fd_pr__pfet_01v8_lvt w=32   l=8    as=9.28   ad=9.28   ps=65.16  pd=65.16 nf=2
xm16a0  m16  t2   vdd  senp sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.1218 ad=0.2436 ps=1.13   pd=2.26
xm16b0  m16  t2   vdd  senn sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.1218 ad=0.2436 ps=1.13   pd=2.26

.ends ota
