alabulk-lowpass function testbench
* ----------------------------------------------------------------------------
* function.sp  passband gain and 3 kHz rejection with two tones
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

vtonep  sourcep highp   sin(0 25m 60 0 0 0)
vhighp  highp   0       sin({vcm} 25m 3k 0 0 0)
vtonen  sourcen highn   sin(0 25m 60 0 0 180)
vhighn  highn   0       sin({vcm} 25m 3k 0 0 180)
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

save outp outn sourcep sourcen

* Settle for 20 ms, then three periods of 60 Hz
tran 2.5u 70m 20m 2.5u

* DFT over the window
* The window is resampled on a uniform grid first, because the trapezoidal
* sum is then exact for whole periods and keeps the 60 Hz tone out of the
* 3 kHz line.
linearize outp outn sourcep sourcen
let output = v(outp) - v(outn)
let input = v(sourcep) - v(sourcen)
let start = time[0]
let span = time[length(time) - 1] - start
let cos60 = cos(2 * pi * 60 * (time - start))
let sin60 = sin(2 * pi * 60 * (time - start))
let cos3k = cos(2 * pi * 3k * (time - start))
let sin3k = sin(2 * pi * 3k * (time - start))
let output_cos60 = output * cos60
let output_sin60 = output * sin60
let output_cos3k = output * cos3k
let output_sin3k = output * sin3k
let input_cos60 = input * cos60
let input_sin60 = input * sin60
let input_cos3k = input * cos3k
let input_sin3k = input * sin3k
meas tran out_c60 integ output_cos60
meas tran out_s60 integ output_sin60
meas tran out_c3k integ output_cos3k
meas tran out_s3k integ output_sin3k
meas tran in_c60 integ input_cos60
meas tran in_s60 integ input_sin60
meas tran in_c3k integ input_cos3k
meas tran in_s3k integ input_sin3k

* Figures
let output_60 = 2 * sqrt(out_c60^2 + out_s60^2) / span
let output_3k = 2 * sqrt(out_c3k^2 + out_s3k^2) / span
let input_60 = 2 * sqrt(in_c60^2 + in_s60^2) / span
let input_3k = 2 * sqrt(in_c3k^2 + in_s3k^2) / span
let gain_db = db(output_60 / input_60)
let gain_3k_db = db(output_3k / input_3k)
let rejection_db = gain_db - gain_3k_db
print span input_60 input_3k gain_db gain_3k_db rejection_db
.endc

.end
