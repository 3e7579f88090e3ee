alabulk-lowpass ota operating-point testbench
* ----------------------------------------------------------------------------
* ota_op.sp  OTA headroom and bias in both ranges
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

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
optran 1 1 1 10 10000 0
op
let iset_300 = @m.xdut.xcore.xbias.xo1.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = @m.xdut.xcore.xota1.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota1.xm1b.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_ratio_300 = abs(ipair) / abs(iset_300)
let vsd_pair_mv_300 = 1000 * (v(xdut.xcore.xota1.s1) - v(xdut.xcore.xota1.d1))
let vsd_source_mv_300 = 1000 * (v(vdd) - v(xdut.xcore.xota1.s1))
let vds_nmos_out_mv_300 = 1000 * v(outp)
let vds_nmos_bottom_mv_300 = 1000 * v(xdut.xcore.xota2.m7)
let vsd_pmos_out_mv_300 = 1000 * (v(vdd) - v(outp))
let vsd_pmos_bottom_mv_300 = 1000 * (v(vdd) - v(xdut.xcore.xota2.m14))
let vbg_mv_300 = 1000 * v(xdut.xcore.vbg)
let vsb_pair_mv_300 = 1000 * (v(xdut.xcore.xota1.s1) - v(xdut.xcore.ota1_bn))
print iset_300 pair_ratio_300 vsd_pair_mv_300 vsd_source_mv_300 vds_nmos_out_mv_300 vds_nmos_bottom_mv_300 vsd_pmos_out_mv_300 vsd_pmos_bottom_mv_300 vbg_mv_300 vsb_pair_mv_300

alterparam range_75 = 1
reset
optran 1 1 1 10 10000 0
op
let iset_75 = @m.xdut.xcore.xbias.xo1.msky130_fd_pr__nfet_01v8_lvt[id]
let ipair = @m.xdut.xcore.xota1.xm1a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xcore.xota1.xm1b.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_ratio_75 = abs(ipair) / abs(iset_75)
let vsd_pair_mv_75 = 1000 * (v(xdut.xcore.xota1.s1) - v(xdut.xcore.xota1.d1))
let vsd_source_mv_75 = 1000 * (v(vdd) - v(xdut.xcore.xota1.s1))
let vds_nmos_out_mv_75 = 1000 * v(outp)
let vds_nmos_bottom_mv_75 = 1000 * v(xdut.xcore.xota2.m7)
let vsd_pmos_out_mv_75 = 1000 * (v(vdd) - v(outp))
let vsd_pmos_bottom_mv_75 = 1000 * (v(vdd) - v(xdut.xcore.xota2.m14))
let vbg_mv_75 = 1000 * v(xdut.xcore.vbg)
let vsb_pair_mv_75 = 1000 * (v(xdut.xcore.xota1.s1) - v(xdut.xcore.ota1_bn))
print iset_75 pair_ratio_75 vsd_pair_mv_75 vsd_source_mv_75 vds_nmos_out_mv_75 vds_nmos_bottom_mv_75 vsd_pmos_out_mv_75 vsd_pmos_bottom_mv_75 vbg_mv_75 vsb_pair_mv_75
.endc

.end
