alabulk-lowpass ota_cm testbench
* ----------------------------------------------------------------------------
* ota_cm.sp  common-mode error of one OTA as second integrator
* ----------------------------------------------------------------------------

.include ../circuits/bias.sp
.include ../circuits/wells.sp

* ----------------------------------------------------------------------------
* OTA, bias, supplies and load
* ----------------------------------------------------------------------------

.param range_75 = 0

* Wired as OTA2 of the filter: X - OUT in, CMFB sense taps on its own outputs
xdut    vdd     0       xp      xn      outn    outp    outp    outn    vcm     vbg     ib
+       outp    outn    bp      bn      r1      r2      r3      r4      ota
xwells  vdd     0       vcm     outp    outn    bp      bn      r1      r2      r3      r4      ota_wells

* OTA1 is absent, so the bias unit that would feed it sinks from vdd.
xbias   vdd     0       iref    range   vdd     ib      vbg     bias

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       {range_75*vdd}

vxp     sourcep 0       {vcm}
vxn     sourcen 0       {vcm}
rxp     sourcep xp      100k
rxn     sourcen xn      100k

cload   outp    outn    2p

* C2, eleven 2 pF units per side, as in the filter
xc2p0   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p1   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p2   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p3   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p4   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p5   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p6   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p7   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p8   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p9   outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2p10  outp    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n0   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n1   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n2   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n3   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n4   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n5   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n6   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n7   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n8   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n9   outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xc2n10  outn    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000
.nodeset v(xp)={vcm} v(xn)={vcm} v(outp)={vcm} v(outn)={vcm} v(bp)={vcm} v(bn)={vcm}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
* Operating point by Newton's iteration, then gmin and source stepping, and
* where all of them fail, as at the slow corner, by a 10000 s transient from
* zero. The transient is that long because the input bulks settle with time
* constants of up to 1000 s there.
optran 1 1 1 10 10000 0

save outp outn vcm

* 300 Hz range
tran 100u 50m 0 500u
let cm_out = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_out_300 find cm_out at=50m
set out_300 = "$&cm_out_300"

* 75 Hz range
* The optran setting is given again, because reset drops it.
alterparam range_75 = 1
reset
optran 1 1 1 10 10000 0
tran 100u 50m 0 500u
let cm_out = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_out_75 find cm_out at=50m

* Worst of both ranges
compose errors values ($out_300) ($&cm_out_75)
let error_mv = 1000 * vecmax(abs(errors))
print error_mv
.endc

.end
