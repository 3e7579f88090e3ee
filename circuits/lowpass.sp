* ----------------------------------------------------------------------------
* lowpass.sp  second-order Gm-C low-pass filter, top level
* ----------------------------------------------------------------------------
* Integrating capacitors are 2 pF units (31.6 um square) repeated, one
* grounded array per node, so the common-mode loop sees the same capacitance as
* the differential loop.

.include ota.sp
.include bias.sp
.include wells.sp

.subckt lowpass vdd vss inp inn outp outn vcm iref range
xcore   vdd vss inp inn outp outn vcm iref range xp xn xp xn outp outn lowpass_core
.ends lowpass

* ----------------------------------------------------------------------------
* Filter core
* ----------------------------------------------------------------------------
* The CMFB sense taps of both OTAs are pins here, so that the common-mode
* loop bench can open them. lowpass ties each to its own OTA's outputs.

.subckt lowpass_core vdd vss inp inn outp outn vcm iref range xp xn
+ sensexp sensexn senseoutp senseoutn

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------
* OTA1 integrates IN - OUT onto C1, OTA2 integrates X - OUT onto C2
xota1   vdd vss inp inn outn outp xp xn vcm vbg ib1 sensexp sensexn
+       ota1_bp ota1_bn ota1_r1 ota1_r2 ota1_r3 ota1_r4 ota
xota2   vdd vss xp xn outn outp outp outn vcm vbg ib2 senseoutp senseoutn
+       ota2_bp ota2_bn ota2_r1 ota2_r2 ota2_r3 ota2_r4 ota

xwells1 vdd vss vcm sensexp sensexn
+       ota1_bp ota1_bn ota1_r1 ota1_r2 ota1_r3 ota1_r4 ota_wells
xwells2 vdd vss vcm senseoutp senseoutn
+       ota2_bp ota2_bn ota2_r1 ota2_r2 ota2_r3 ota2_r4 ota_wells

xbias   vdd vss iref range ib1 ib2 vbg bias

* ----------------------------------------------------------------------------
* C1, 70 pF per side
* ----------------------------------------------------------------------------
xc1p0   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p1   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p2   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p3   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p4   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p5   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p6   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p7   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p8   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p9   xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p10  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p11  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p12  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p13  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p14  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p15  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p16  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p17  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p18  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p19  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p20  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p21  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p22  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p23  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p24  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p25  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p26  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p27  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p28  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p29  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p30  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p31  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p32  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p33  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1p34  xp   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

xc1n0   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n1   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n2   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n3   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n4   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n5   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n6   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n7   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n8   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n9   xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n10  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n11  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n12  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n13  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n14  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n15  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n16  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n17  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n18  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n19  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n20  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n21  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n22  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n23  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n24  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n25  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n26  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n27  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n28  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n29  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n30  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n31  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n32  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n33  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc1n34  xn   vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6


* ----------------------------------------------------------------------------
* C2, 22 pF per side on top of the load and the divider loading
* ----------------------------------------------------------------------------
xc2p0   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p1   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p2   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p3   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p4   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p5   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p6   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p7   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p8   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p9   outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p10  outp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

xc2n0   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n1   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n2   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n3   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n4   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n5   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n6   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n7   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n8   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n9   outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n10  outn vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6


* ----------------------------------------------------------------------------
* Neutralising dividers
* ----------------------------------------------------------------------------
* OTA1's bulk divider couples INP to OUTN through two C_B. The same divider from
* INP to OUTP cancels it differentially. The midpoint carries a dummy of the
* pair's well so that the two dividers load alike over corners.
xcnp1   np   inp  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcnp2   np   outp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcnn1   nn   inn  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcnn2   nn   outn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

xrnp1a  rp1  inp  inp  rp1  sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrnp1b  rp1  np   np   rp1  sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrnp2a  rp2  outp outp rp2  sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrnp2b  rp2  np   np   rp2  sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrnn1a  rn1  inn  inn  rn1  sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrnn1b  rn1  nn   nn   rn1  sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrnn2a  rn2  outn outn rn2  sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrnn2b  rn2  nn   nn   rn2  sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58

xdnp0   vss  vbg  vss  np   sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xdnp1   vss  vbg  vss  np   sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xdnp2   vss  vbg  vss  np   sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xdnn0   vss  vbg  vss  nn   sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xdnn1   vss  vbg  vss  nn   sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xdnn2   vss  vbg  vss  nn   sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* well diodes of the divider n-wells
dwrp1   vss  rp1  sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=220 pj=96
dwrp2   vss  rp2  sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=220 pj=96
dwrn1   vss  rn1  sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=220 pj=96
dwrn2   vss  rn2  sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=220 pj=96
dwnp    vss  np   sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=300 pj=80
dwnn    vss  nn   sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=300 pj=80

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwxp    xp   vss  20f
cwxn    xn   vss  20f
cwoutp  outp vss  20f
cwoutn  outn vss  20f
cwvbg   vbg  vss  30f
cwib1   ib1  vss  10f
cwib2   ib2  vss  10f

.ends lowpass_core
