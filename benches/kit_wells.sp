kit_wells: kit parasitic well diodes, forward and reverse
* ----------------------------------------------------------------------------
* kit_wells.sp  kit parasitic well diodes at 100 um2
* ----------------------------------------------------------------------------

.param area      = 100
.param perimeter = 40

* ----------------------------------------------------------------------------
* pw2dn forward by 0.3 V, every diode reverse by 0.33 V
* ----------------------------------------------------------------------------
* These are the kit's ngspice parasitic models, as the well diodes use them.
vforward  forward   0  0.3
vreverse  reverse   0  0.33

vpw2dn_f  anode_f   forward  0
dpw2dn_f  anode_f   0        sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perimeter}

vpw2dn_r  cathode_pw_c reverse 0
dpw2dn_r  0 cathode_pw_c sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perimeter}

vps2nw_r  cathode_nw_c reverse 0
dps2nw_r  0 cathode_nw_c sky130_fd_pr__model__parasitic__diode_ps2nw_noresistor area={area} pj={perimeter}

vps2dn_r  cathode_dn_c reverse 0
dps2dn_r  0 cathode_dn_c sky130_fd_pr__model__parasitic__diode_ps2dn area={area} pj={perimeter}

* The combined library's pw2dn subcircuit, through 10 Mohm. Its diode reports
* a forward current that it does not put into the circuit, so the anode is
* left above the source.
rsub_f    forward   anode_s  10meg
xsub_f    anode_s   0        sky130_fd_pr__model__parasitic__diode_pw2dn area={area} perim={perimeter}

* The plain model through 10 Mohm, for comparison
rplain_f  forward   anode_p  10meg
dplain_f  anode_p   0        sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={area} pj={perimeter}

.options gmin=1e-18
.control
op
let pw2dn_forward_na  = -1e9 * i(vpw2dn_f)
let pw2dn_reverse_pa  = 1e12 * abs(i(vpw2dn_r))
let ps2nw_reverse_pa  = 1e12 * abs(i(vps2nw_r))
let ps2dn_reverse_pa  = 1e12 * abs(i(vps2dn_r))
let subcircuit_anode_mv = 1000 * v(anode_s)
let plain_anode_mv = 1000 * v(anode_p)
print pw2dn_forward_na pw2dn_reverse_pa ps2nw_reverse_pa ps2dn_reverse_pa subcircuit_anode_mv plain_anode_mv
.endc

.end
