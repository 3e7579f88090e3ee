kit_half: junction current of one minimum NMOS CMFB half
* ----------------------------------------------------------------------------
* kit_half.sp  junction current of a minimum CMFB half
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Half at W = 0.42 um with its bulk at VDD/2
* ----------------------------------------------------------------------------
* Both diffusions are shared with a neighbour, as Magic extracts an inner
* half of layout/ota.py. Source and drain sit at ground, as in the mirror.
vbulk   bulk    0       {vdd/2}
vgate   gate    0       0.3
vsource source  0       0
xhalf   source  gate    source  bulk    sky130_fd_pr__nfet_01v8_lvt
+       w=0.42 l=2.67 as=0.0609 ad=0.0609 ps=0.71 pd=0.71

.option gmin=1e-18

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
op
let junction_na = 1e9 * abs(i(vbulk))
print junction_na
dc vbulk 0.32 0.34 0.01
let conductance_ns = 1e9 * abs((i(vbulk)[2] - i(vbulk)[0]) / 0.02)
print conductance_ns
.endc

.end
