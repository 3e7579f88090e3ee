alabulk-lowpass ac testbench
* ----------------------------------------------------------------------------
* ac.sp  filter frequency response in both ranges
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

vinp    sourcep 0       dc {vcm}  ac 0.5
vinn    sourcen 0       dc {vcm}  ac 0.5 180
rinp    sourcep inp     100k
rinn    sourcen inn     100k

cload   outp    outn    2p

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000
.nodeset v(xdut.xp)={vcm} v(xdut.xn)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.xcore.ota1_bp)={vcm} v(xdut.xcore.ota1_bn)={vcm} v(xdut.xcore.ota2_bp)={vcm} v(xdut.xcore.ota2_bn)={vcm}

* Gear integration keeps the 5 s steps of the optran run from leaving the
* fast nodes ringing around their DC, which trapezoidal steps do. This deck
* runs no transient of its own.
.option method=gear

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
* Operating point by Newton's iteration, then gmin and source stepping, and
* where all of them fail, as at the slow corner, by a 10000 s transient from
* zero. The transient is that long because the input bulks settle with time
* constants of up to 1000 s there.
optran 1 1 1 5 10000 0

save outp outn

* 300 Hz range
ac dec 50 0.1 10k
let gain = db(v(outp) - v(outn))
meas ac gain_1hz_300_db find gain at=1
meas ac gain_60hz_300_db find gain at=60
meas ac peak_300_db max gain from=1 to=10k
let level = gain_1hz_300_db - 3
meas ac f3db_300_hz when gain=$&level fall=1
let peaking_300_db = peak_300_db - gain_1hz_300_db
set cutoff_300 = "$&f3db_300_hz"
set peaking_300 = "$&peaking_300_db"

* 75 Hz range
* The optran setting is given again, because reset drops it.
alterparam range_75 = 1
reset
optran 1 1 1 5 10000 0
ac dec 50 0.1 10k
let gain = db(v(outp) - v(outn))
meas ac gain_1hz_75_db find gain at=1
meas ac gain_15hz_75_db find gain at=15
meas ac peak_75_db max gain from=1 to=10k
let level = gain_1hz_75_db - 3
meas ac f3db_75_hz when gain=$&level fall=1
let peaking_75_db = peak_75_db - gain_1hz_75_db

* Figures of both ranges
let f3db_ratio = $cutoff_300 / f3db_75_hz
let peaking_db = ($peaking_300 + peaking_75_db + abs($peaking_300 - peaking_75_db)) / 2
print f3db_ratio peaking_db
.endc

.end
