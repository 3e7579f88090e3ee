alabulk-lowpass output-node testbench
* ----------------------------------------------------------------------------
* outnode.sp  OTA output conductance and junction current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* One OTA with its bias, outputs held at VCM
* ----------------------------------------------------------------------------

.include ../circuits/wells.sp

.param range_75 = 0

xbias   vdd 0 iref range ib1 ib2 vbg bias
xota    vdd 0 vcm vcm vcm vcm outp outn vcm vbg ib1 outp outn
+       bp bn r1 r2 r3 r4 ota
xwells  vdd 0 vcm outp outn bp bn r1 r2 r3 r4 ota_wells

* a second OTA loads ib2, as in the filter
xload   vdd 0 vcm vcm vcm vcm loadp loadn vcm vbg ib2 loadp loadn
+       loadbp loadbn loadr1 loadr2 loadr3 loadr4 ota
xloadwells vdd 0 vcm loadp loadn loadbp loadbn loadr1 loadr2 loadr3 loadr4 ota_wells

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       {range_75*vdd}

voutp   outp    0       dc {vcm} ac 0.5
voutn   outn    0       dc {vcm} ac -0.5
cloadp  loadp   0       10p
cloadn  loadn   0       10p

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
optran 1 1 1 10 10000 0
op

* net current the OTA sinks from each held output at VCM
let net_outp_pa = 1e12 * i(voutp)
let net_outn_pa = 1e12 * i(voutn)

* junction current of the NMOS CMFB halves on outp, out of the node
let jn = @m.xota.xm4a0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xota.xm4a0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jn = jn + @m.xota.xm4a1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xota.xm4a1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jn = jn + @m.xota.xm7a0.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xota.xm7a0.msky130_fd_pr__nfet_01v8_lvt[ibd]
let jn = jn + @m.xota.xm7a1.msky130_fd_pr__nfet_01v8_lvt[ibs] + @m.xota.xm7a1.msky130_fd_pr__nfet_01v8_lvt[ibd]
let junction_nmos_pa = 1e12 * jn
print net_outp_pa net_outn_pa junction_nmos_pa

* differential output conductance per side
ac lin 1 10 10
let conductance_ns = -1e9 * real(i(voutp)) / 0.5
print conductance_ns
.endc

.end
