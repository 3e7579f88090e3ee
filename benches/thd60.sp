alabulk-lowpass thd60 testbench
* ----------------------------------------------------------------------------
* thd60.sp  distortion at 60 Hz in the 300 Hz range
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

vinp    sourcep 0       sin({vcm} 0.1 60 0 0 0)
vinn    sourcen 0       sin({vcm} 0.1 60 0 0 180)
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
* constants of up to 1000 s there. Its steps are 2 s: with 5 s the fallback
* does not finish at tt and 0 C, and with 1 s it fails at ss_cold ("Failures",
* section 27).
optran 1 1 1 2 10000 0

save outp outn
tran 25u 133.3333m 0 25u

* Fourier over the last two periods
* The fundamental given to fourier is 30 Hz, so that its window spans two
* periods of the tone. The tone and its harmonics are then the even lines of
* the table that fourier leaves in fourier11.
set nfreqs = 21
set fourgridsize = 2000
fourier 30 v(outp)-v(outn)
let lines = fourier11[1]
let fundamental = lines[2]
let low = lines[4]^2 + lines[6]^2 + lines[8]^2 + lines[10]^2 + lines[12]^2
let high = lines[14]^2 + lines[16]^2 + lines[18]^2 + lines[20]^2
let amplitude_mv = 1000 * fundamental
let thd_pct = 100 * sqrt(low + high) / fundamental
print amplitude_mv thd_pct
.endc

.end
