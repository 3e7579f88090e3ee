alabulk-lowpass cm testbench
* ----------------------------------------------------------------------------
* cm.sp  common-mode error of both OTAs in both ranges
* ----------------------------------------------------------------------------

.include ../circuits/lowpass.sp

* ----------------------------------------------------------------------------
* Filter, supplies and load
* ----------------------------------------------------------------------------

.param range_75 = 0

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   lowpass

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       {range_75*vdd}

vinp    sourcep 0       {vcm}
vinn    sourcen 0       {vcm}
rinp    sourcep inp     100k
rinn    sourcen inn     100k

cload   outp    outn    2p

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000
.nodeset v(xdut.xp)={vcm} v(xdut.xn)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.xcore.ota1_bp)={vcm} v(xdut.xcore.ota1_bn)={vcm} v(xdut.xcore.ota2_bp)={vcm} v(xdut.xcore.ota2_bn)={vcm}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
* Operating point by Newton's iteration, then gmin and source stepping, and
* where all of them fail, as at the slow corner, by a 10000 s transient from
* zero. The transient is that long because the input bulks settle with time
* constants of up to 1000 s there. Its steps are 5 s, with which this bench
* finds its operating point at ss_cold ("Failures", section 27).
optran 1 1 1 5 10000 0

save xdut.xp xdut.xn outp outn vcm vcm#branch

* 300 Hz range
tran 100u 50m 0 500u
let cm_x = (v(xdut.xp) + v(xdut.xn)) / 2 - v(vcm)
let cm_out = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_x_300 find cm_x at=50m
meas tran cm_out_300 find cm_out at=50m
set x_300 = "$&cm_x_300"
set out_300 = "$&cm_out_300"

* Current into the filter's VCM pin, positive from the source
let vcm_300_na = -1e9 * i(vcm)[length(vcm) - 1]
print vcm_300_na

* 75 Hz range
* The optran setting is given again, because reset drops it.
alterparam range_75 = 1
reset
optran 1 1 1 5 10000 0
tran 100u 50m 0 500u
let cm_x = (v(xdut.xp) + v(xdut.xn)) / 2 - v(vcm)
let cm_out = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran cm_x_75 find cm_x at=50m
meas tran cm_out_75 find cm_out at=50m

* Current into the filter's VCM pin, positive from the source
let vcm_75_na = -1e9 * i(vcm)[length(vcm) - 1]
print vcm_75_na

* Worst of both OTAs and both ranges
compose errors values ($x_300) ($out_300) ($&cm_x_75) ($&cm_out_75)
let error_mv = 1000 * vecmax(abs(errors))
print error_mv
.endc

.end
