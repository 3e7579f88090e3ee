alabulk-lowpass power testbench
* ----------------------------------------------------------------------------
* power.sp  supply power in the 300 Hz range
* ----------------------------------------------------------------------------

.include ../circuits/lowpass.sp

* ----------------------------------------------------------------------------
* Filter, supplies and load
* ----------------------------------------------------------------------------

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   lowpass

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       0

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

* The reference current is drawn from vdd, so the supply source carries it.
.control
* Operating point by Newton's iteration, then gmin and source stepping, and
* where all of them fail, as at the slow corner, by a 10000 s transient from
* zero. The transient is that long because the input bulks settle with time
* constants of up to 1000 s there. Its steps are 5 s, with which this bench
* finds its operating point at ss_cold ("Failures", section 27).
optran 1 1 1 5 10000 0

save vdd vdd#branch
tran 100u 60m 0 500u
let supply_power = -v(vdd) * i(vdd)
meas tran supply_power_w avg supply_power from=40m to=60m
let power_nw = 1e9 * supply_power_w
print power_nw
.endc

.end
