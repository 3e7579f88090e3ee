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
dbp     vss  bp   sky130_fd_pr__model__parasitic__diode_ps2nw area=300 pj=80
dbn     vss  bn   sky130_fd_pr__model__parasitic__diode_ps2nw area=300 pj=80
dr1     vss  r1   sky130_fd_pr__model__parasitic__diode_ps2nw area=220 pj=96
dr2     vss  r2   sky130_fd_pr__model__parasitic__diode_ps2nw area=220 pj=96
dr3     vss  r3   sky130_fd_pr__model__parasitic__diode_ps2nw area=220 pj=96
dr4     vss  r4   sky130_fd_pr__model__parasitic__diode_ps2nw area=220 pj=96

* ----------------------------------------------------------------------------
* PMOS CMFB half n-wells to substrate
* ----------------------------------------------------------------------------
dnvcm   vss  vcm  sky130_fd_pr__model__parasitic__diode_ps2nw area=70  pj=42
dnsenp  vss  senp sky130_fd_pr__model__parasitic__diode_ps2nw area=70  pj=42
dnsenn  vss  senn sky130_fd_pr__model__parasitic__diode_ps2nw area=70  pj=42

* ----------------------------------------------------------------------------
* NMOS CMFB half p-wells to the deep n-well, deep n-well to substrate
* ----------------------------------------------------------------------------
* The deep n-well is tied to vdd inside the OTA.
dpvcm   vcm  vdd  sky130_fd_pr__model__parasitic__diode_pw2dn area=300 pj=160
dpsenp  senp vdd  sky130_fd_pr__model__parasitic__diode_pw2dn area=150 pj=80
dpsenn  senn vdd  sky130_fd_pr__model__parasitic__diode_pw2dn area=150 pj=80
ddnw    vss  vdd  sky130_fd_pr__model__parasitic__diode_ps2dn area=900 pj=130

.ends ota_wells
