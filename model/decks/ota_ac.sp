alabulk-lowpass model: OTA transconductance and noise, each OTA alone
* ----------------------------------------------------------------------------
* ota_ac.sp  both OTA positions with their outputs held, both ranges
* ----------------------------------------------------------------------------
* The model bench replaces HEADER, NETLIST and WELLS by the corner's header,
* the cells under test and circuits/wells.sp.
*
* Each OTA sits on its own unit output of the bias block, as in the filter.
* A floating source holds its outputs' differential voltage at zero and
* leaves their common mode to the CMFB; its current is the OTA's
* differential output current, and an H source turns it into a voltage for
* .noise. Input 1 is driven from drive1, input 2 from drive2 with the
* filter's crossing, so that the current is Gm1 drive1 - Gm2 drive2.

.include HEADER
.include NETLIST
.include WELLS

* ----------------------------------------------------------------------------
* Bias and supplies
* ----------------------------------------------------------------------------

.param range_75 = 0

xbias   vdd     0       iref    range   ib1     ib2     vbg     bias

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       {range_75*vdd}

* The filter's wire loads on the bias nets
cwvbg   vbg     0       30f
cwib1   ib1     0       10f
cwib2   ib2     0       10f

* ----------------------------------------------------------------------------
* Drives: input 1 straight, input 2 crossed
* ----------------------------------------------------------------------------
* Each input sits at the DC that it has in the filter: OTA1's input 1 at
* VCM, every other input at the output common mode, for which each OTA's
* own stands in. At ff_hot the bulks' network sets Gm below 10 Hz, and with
* every input at VCM it reads 2% low at 1 Hz.

vdrive1 drive1  0       dc 0      ac 1
vdrive2 drive2  0       dc 0      ac 0
bcm1    cm1     0       v=(v(o1p)+v(o1n))/2
bcm2    cm2     0       v=(v(o2p)+v(o2n))/2

e11p    in11p   vcm     drive1  0       0.5
e11n    in11n   vcm     drive1  0       -0.5
e12p    in12p   cm1     drive2  0       -0.5
e12n    in12n   cm1     drive2  0       0.5

e21p    in21p   cm2     drive1  0       0.5
e21n    in21n   cm2     drive1  0       -0.5
e22p    in22p   cm2     drive2  0       -0.5
e22n    in22n   cm2     drive2  0       0.5

* ----------------------------------------------------------------------------
* OTA in the position of OTA1 (unit ib1) and of OTA2 (unit ib2)
* ----------------------------------------------------------------------------

xota1   vdd     0       in11p   in11n   in12p   in12n   o1p     o1n     vcm     vbg     ib1
+       o1p     o1n     b1p     b1n     r11     r12     r13     r14     ota
xwells1 vdd     0       vcm     o1p     o1n     b1p     b1n     r11     r12     r13     r14     ota_wells
vhold1  o1p     o1n     0
hsense1 sense1  0       vhold1  1
c1p     o1p     0       22p
c1n     o1n     0       22p

xota2   vdd     0       in21p   in21n   in22p   in22n   o2p     o2n     vcm     vbg     ib2
+       o2p     o2n     b2p     b2n     r21     r22     r23     r24     ota
xwells2 vdd     0       vcm     o2p     o2n     b2p     b2n     r21     r22     r23     r24     ota_wells
vhold2  o2p     o2n     0
hsense2 sense2  0       vhold2  1
c2p     o2p     0       22p
c2n     o2n     0       22p

.option gmin=1e-18 itl1=1000 method=gear
.nodeset v(o1p)={vcm} v(o1n)={vcm} v(o2p)={vcm} v(o2n)={vcm}
+ v(b1p)={vcm} v(b1n)={vcm} v(b2p)={vcm} v(b2n)={vcm}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
optran 1 1 1 5 10000 0

* 300 Hz range: input 1, input 2, then each OTA's noise to its input 1
ac dec 20 0.01 10k
write ota_gm1_300.raw i(vhold1) i(vhold2)
alter vdrive1 acmag = 0
alter vdrive2 acmag = 1
ac dec 20 0.01 10k
write ota_gm2_300.raw i(vhold1) i(vhold2)
alter vdrive2 acmag = 0
alter vdrive1 acmag = 1
noise v(sense1) vdrive1 dec 20 0.1 10k
setplot previous
write ota_noise1_300.raw inoise_spectrum onoise_spectrum
noise v(sense2) vdrive1 dec 20 0.1 10k
setplot previous
write ota_noise2_300.raw inoise_spectrum onoise_spectrum

* 75 Hz range
alterparam range_75 = 1
reset
optran 1 1 1 5 10000 0
ac dec 20 0.01 10k
write ota_gm1_75.raw i(vhold1) i(vhold2)
alter vdrive1 acmag = 0
alter vdrive2 acmag = 1
ac dec 20 0.01 10k
write ota_gm2_75.raw i(vhold1) i(vhold2)
alter vdrive2 acmag = 0
alter vdrive1 acmag = 1
noise v(sense1) vdrive1 dec 20 0.1 10k
setplot previous
write ota_noise1_75.raw inoise_spectrum onoise_spectrum
noise v(sense2) vdrive1 dec 20 0.1 10k
setplot previous
write ota_noise2_75.raw inoise_spectrum onoise_spectrum
.endc

.end
