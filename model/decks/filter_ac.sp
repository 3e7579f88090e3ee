alabulk-lowpass model: filter response and output noise
* ----------------------------------------------------------------------------
* filter_ac.sp  response in both ranges, output noise in the 300 Hz range
* ----------------------------------------------------------------------------
* The model bench replaces HEADER, NETLIST, WELLS and TOP by the corner's
* header, the cells under test, circuits/wells.sp and the top level.

.include HEADER
.include NETLIST
.include WELLS
.include TOP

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

.option gmin=1e-18 itl1=1000 method=gear
.nodeset v(xdut.xp)={vcm} v(xdut.xn)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.xcore.ota1_bp)={vcm} v(xdut.xcore.ota1_bn)={vcm} v(xdut.xcore.ota2_bp)={vcm} v(xdut.xcore.ota2_bn)={vcm}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
optran 1 1 1 5 10000 0

* 300 Hz range, response and output noise
ac dec 50 0.1 10k
write response_300.raw v(outp) v(outn)
noise v(outp,outn) vinp dec 50 1 1k
setplot noise1
write noise_300.raw onoise_spectrum

* 75 Hz range
alterparam range_75 = 1
reset
optran 1 1 1 5 10000 0
ac dec 50 0.1 10k
write response_75.raw v(outp) v(outn)
.endc

.end
