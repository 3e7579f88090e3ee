alabulk-lowpass model: node capacitances and conductances in the filter
* ----------------------------------------------------------------------------
* filter_nodes.sp  C1, G1, C2 and G2 with X and OUT held
* ----------------------------------------------------------------------------
* The model bench replaces HEADER, NETLIST, WELLS and TOP by the corner's
* header, the cells under test, circuits/wells.sp and the top level.

.include HEADER
.include NETLIST
.include WELLS
.include TOP

* ----------------------------------------------------------------------------
* Filter with its integrating nodes held
* ----------------------------------------------------------------------------

.param range_75 = 0

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   xp      xn
+       xp      xn      outp    outn    lowpass_core

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       {range_75*vdd}

vinp    sourcep 0       dc {vcm}
vinn    sourcen 0       dc {vcm}
rinp    sourcep inp     100k
rinn    sourcen inn     100k

cload   outp    outn    2p

* Floating sources hold the differential voltages of X and OUT at zero and
* leave their common modes to the CMFB. Their currents are the nodes' own.
vxd     xp      xn      dc 0      ac 1
vod     outp    outn    dc 0      ac 0

* Common-mode currents, 1 A a side in the ac runs that use them
ixp     0       xp      dc 0      ac 0
ixn     0       xn      dc 0      ac 0
ioutp   0       outp    dc 0      ac 0
ioutn   0       outn    dc 0      ac 0

.option gmin=1e-18 itl1=1000 method=gear
.nodeset v(xp)={vcm} v(xn)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.ota1_bp)={vcm} v(xdut.ota1_bn)={vcm} v(xdut.ota2_bp)={vcm} v(xdut.ota2_bn)={vcm}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
optran 1 1 1 5 10000 0

* X, then OUT, driven alone, differentially
ac dec 20 0.5 2k
write nodes_x_300.raw i(vxd) i(vod)
alter vxd acmag = 0
alter vod acmag = 1
ac dec 20 0.5 2k
write nodes_out_300.raw i(vxd) i(vod)

* Common mode of X, then of OUT
alter vod acmag = 0
alter ixp acmag = 1
alter ixn acmag = 1
ac dec 20 0.5 2k
write nodes_x_cm.raw v(xp) v(xn)
alter ixp acmag = 0
alter ixn acmag = 0
alter ioutp acmag = 1
alter ioutn acmag = 1
ac dec 20 0.5 2k
write nodes_out_cm.raw v(outp) v(outn)

* 75 Hz range
alterparam range_75 = 1
reset
optran 1 1 1 5 10000 0
ac dec 20 0.5 2k
write nodes_x_75.raw i(vxd) i(vod)
alter vxd acmag = 0
alter vod acmag = 1
ac dec 20 0.5 2k
write nodes_out_75.raw i(vxd) i(vod)
.endc

.end
