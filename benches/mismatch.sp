alabulk-lowpass mismatch testbench
* ----------------------------------------------------------------------------
* mismatch.sp  output common mode and offset of one sample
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

.control
* Operating point by Newton's iteration, then gmin and source stepping, and
* where all of them fail, as at the slow corner, by a 10000 s transient from
* zero. The transient is that long because the input bulks settle with time
* constants of up to 1000 s there.
optran 1 1 1 5 10000 0

save outp outn vcm

* Operating point for comparison only
* The figures are read at the end of the transient below, because the long
* steps of the optran run can leave the outputs slightly away from their DC.
op
let op_offset_mv = 1000 * (v(outp) - v(outn))
print op_offset_mv

* End of a settled transient
tran 100u 60m 0 500u
let out_cm = (v(outp) + v(outn)) / 2 - v(vcm)
let out_offset = v(outp) - v(outn)
meas tran cm_v find out_cm at=60m
meas tran offset_v find out_offset at=60m
let cm_mv = 1000 * cm_v
let offset_mv = 1000 * offset_v
print cm_mv offset_mv
.endc

.end
