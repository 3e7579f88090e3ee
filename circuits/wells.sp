* ----------------------------------------------------------------------------
* wells.sp  well diodes of one OTA's floating wells
* ----------------------------------------------------------------------------
* Magic extracts no well diode, so these sit outside the drawn OTA, on its
* well pins, for the schematic and the extracted OTA alike. Areas are um2 and
* perimeters um, as the wells are drawn in layout/ota.py.

.subckt ota_wells vdd vss vcm senp senn bp bn r1 r2 r3 r4

* ----------------------------------------------------------------------------
* Pair and pseudo-resistor n-wells to substrate
* ----------------------------------------------------------------------------
dbp     vss  bp   sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=226.5  pj=86.2
dbn     vss  bn   sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=226.5  pj=86.2
dr1     vss  r1   sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=160.2  pj=92.5
dr2     vss  r2   sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=160.2  pj=92.5
dr3     vss  r3   sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=160.2  pj=92.5
dr4     vss  r4   sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=160.2  pj=92.5

* ----------------------------------------------------------------------------
* PMOS CMFB half n-wells to substrate
* ----------------------------------------------------------------------------
dnvcm   vss  vcm  sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=83.5   pj=51.9
dnsenp  vss  senp sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=11.6   pj=13.6
dnsenn  vss  senn sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area=11.6   pj=13.6

* ----------------------------------------------------------------------------
* NMOS CMFB half p-wells to the deep n-well, deep n-well to substrate
* ----------------------------------------------------------------------------
* The deep n-well is tied to vdd inside the OTA.
dpvcm   vcm  vdd  sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=1153.6 pj=694.5
dpsenp  senp vdd  sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=107.3  pj=64.6
dpsenn  senn vdd  sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=107.3  pj=64.6
ddnw    vss  vdd  sky130_fd_pr__model__parasitic__diode_ps2dn area=4350.0 pj=274.3

.ends ota_wells
