alabulk-lowpass model: OTA large-signal transfer
* ----------------------------------------------------------------------------
* ota_dc.sp  OTA output currents against bulk and output voltages
* ----------------------------------------------------------------------------
* The model bench replaces HEADER, NETLIST and WELLS by the corner's header,
* the cells under test and circuits/wells.sp.

.include HEADER
.include NETLIST
.include WELLS

* ----------------------------------------------------------------------------
* OTA, bias and forcing sources
* ----------------------------------------------------------------------------

* Inputs at VCM, sense taps on the OTA's own outputs as in the filter
xdut    vdd     0       vcm     vcm     vcm     vcm     outp    outn    vcm     vbg     ib
+       outp    outn    bp      bn      r1      r2      r3      r4      ota
xwells  vdd     0       vcm     outp    outn    bp      bn      r1      r2      r3      r4      ota_wells
xbias   vdd     0       iref    range   vdd     ib      vbg     bias

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       0

* A floating source sets the differential bulk voltage and leaves the bulks'
* common mode to the pseudo-resistors. The outputs sit at vcm + vcmo plus and
* minus the voltage of vhp, which ehn mirrors.
vbd     bp      bn      0
vcmo    cmo     vcm     0
vhp     outp    cmo     0
ehn     outn    cmo     outp    cmo     -1

* At ss_cold one sweep point in six fell back to gmin stepping after the
* default 50 iterations, and the sweep took five minutes; with 500 it takes
* two and a half.
.option gmin=1e-18 itl1=1000 itl2=500
.nodeset v(bp)={vcm} v(bn)={vcm}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
optran 1 1 1 5 10000 0

* Output common mode from 80 mV below VCM to 40 mV above, because the
* CMFB lets it fall with the swing
alter vcmo dc = -0.08
dc vhp -0.15 0.15 0.0125 vbd -0.06 0.06 0.01
write ota_dc_0.raw i(vhp) i(ehn) v(bp) v(bn) v(outp) v(outn)
alter vcmo dc = -0.06
dc vhp -0.15 0.15 0.0125 vbd -0.06 0.06 0.01
write ota_dc_1.raw i(vhp) i(ehn) v(bp) v(bn) v(outp) v(outn)
alter vcmo dc = -0.04
dc vhp -0.15 0.15 0.0125 vbd -0.06 0.06 0.01
write ota_dc_2.raw i(vhp) i(ehn) v(bp) v(bn) v(outp) v(outn)
alter vcmo dc = -0.02
dc vhp -0.15 0.15 0.0125 vbd -0.06 0.06 0.01
write ota_dc_3.raw i(vhp) i(ehn) v(bp) v(bn) v(outp) v(outn)
alter vcmo dc = 0
dc vhp -0.15 0.15 0.0125 vbd -0.06 0.06 0.01
write ota_dc_4.raw i(vhp) i(ehn) v(bp) v(bn) v(outp) v(outn)
alter vcmo dc = 0.02
dc vhp -0.15 0.15 0.0125 vbd -0.06 0.06 0.01
write ota_dc_5.raw i(vhp) i(ehn) v(bp) v(bn) v(outp) v(outn)
alter vcmo dc = 0.04
dc vhp -0.15 0.15 0.0125 vbd -0.06 0.06 0.01
write ota_dc_6.raw i(vhp) i(ehn) v(bp) v(bn) v(outp) v(outn)
.endc

.end
