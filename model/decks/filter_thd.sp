alabulk-lowpass model: distortion of the filter at 60 Hz
* ----------------------------------------------------------------------------
* filter_thd.sp  200 mV peak at 60 Hz in the 300 Hz range
* ----------------------------------------------------------------------------
* The model bench replaces HEADER, NETLIST, WELLS and TOP by the corner's
* header, the cells under test, circuits/wells.sp and the top level, and
* AMPLITUDE by half the differential peak.

.include HEADER
.include NETLIST
.include WELLS
.include TOP

* ----------------------------------------------------------------------------
* Filter, supplies and load
* ----------------------------------------------------------------------------

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   lowpass

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       0

vinp    sourcep 0       sin({vcm} AMPLITUDE 60 0 0 0)
vinn    sourcen 0       sin({vcm} AMPLITUDE 60 0 0 180)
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
* The transient fallback steps by 10 s. With 5 s it did not finish in 30
* minutes at ss_cold on the short_unit fault, and with 2 s it stopped with a
* timestep too small at ss_cold on the design ("Failures", section 30).
optran 1 1 1 10 10000 0
save outp outn
tran 25u 133.3333m 0 25u
write thd.raw v(outp) v(outn)
.endc

.end
