kit_wells: kit parasitic well diodes, forward and reverse
* ----------------------------------------------------------------------------
* kit_wells.sp  kit parasitic well diodes at 100 um2
* ----------------------------------------------------------------------------

.param area      = 100
.param perimeter = 40

* ----------------------------------------------------------------------------
* pw2dn forward by 0.3 V, every diode reverse by 0.33 V
* ----------------------------------------------------------------------------
vforward  forward   0  0.3
vreverse  reverse   0  0.33

vpw2dn_f  anode_f   forward  0
xpw2dn_f  anode_f   0        sky130_fd_pr__model__parasitic__diode_pw2dn area={area} perim={perimeter}

vpw2dn_r  cathode_pw_c reverse 0
xpw2dn_r  0 cathode_pw_c sky130_fd_pr__model__parasitic__diode_pw2dn area={area} perim={perimeter}

vps2nw_r  cathode_nw_c reverse 0
dps2nw_r  0 cathode_nw_c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perimeter}

vps2dn_r  cathode_dn_c reverse 0
xps2dn_r  0 cathode_dn_c sky130_fd_pr__model__parasitic__diode_ps2dn area={area} perim={perimeter}

* Without area the model's own default of 1e12 um2 applies.
vbare_f   anode_b   forward  0
xbare_f   anode_b   0        sky130_fd_pr__model__parasitic__diode_pw2dn

.options gmin=1e-18
.control
op
let pw2dn_forward_na  = 1e9 * i(vpw2dn_f)
let pw2dn_reverse_pa  = 1e12 * abs(i(vpw2dn_r))
let ps2nw_reverse_pa  = 1e12 * abs(i(vps2nw_r))
let ps2dn_reverse_pa  = 1e12 * abs(i(vps2dn_r))
let bare_forward_a    = i(vbare_f)
print pw2dn_forward_na pw2dn_reverse_pa ps2nw_reverse_pa ps2dn_reverse_pa bare_forward_a
.endc

.end
