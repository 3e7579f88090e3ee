* ----------------------------------------------------------------------------
* kit_models.sp  capacitance scales for the kit's well diode models
* ----------------------------------------------------------------------------
* The well diodes are the kit's ngspice parasitic models used as plain
* diodes, because the combined library's pw2dn subcircuit reports a junction
* current that it never puts into the circuit (Failures, section 1) and the
* combined library has no ps2nw. The models' I-V parameters are the same at
* every corner. Only these capacitance scales, which the kit's ngspice corners
* set between 0.69 and 1.33, are held at their nominal value.
* ps2nw and pw2dn are the kit's variants without series resistance. The kit's
* 900 ohm m2 becomes teraohms at these areas, and on a pseudo-resistor's
* middle well that internal node stalls the optran run.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2dn__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2dn__pjunction_mult = 1
