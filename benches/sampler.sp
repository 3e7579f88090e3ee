alabulk-lowpass sampler testbench
* ----------------------------------------------------------------------------
* sampler.sp  tracking error into a switched 2 pF sampling capacitor
* ----------------------------------------------------------------------------

.include ../circuits/lowpass.sp

* ----------------------------------------------------------------------------
* Filter, supplies and input
* ----------------------------------------------------------------------------

.param range_75 = 0

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   lowpass

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       {range_75*vdd}

* 150 mV differential
vinp    sourcep 0       {vcm+0.075}
vinn    sourcen 0       {vcm-0.075}
rinp    sourcep inp     100k
rinn    sourcen inn     100k

* ----------------------------------------------------------------------------
* Switch timing
* ----------------------------------------------------------------------------
* The tracking time runs from the middle of the closing edge to the middle of
* the opening edge. Both values are the least, on a 0.5 ms grid, after which
* the held error stays below 0.5 mV at every corner (ss_cold sets both).

.param track_300   = 3.5m
.param track_75    = 10.5m
.param track       = {track_300 + range_75*(track_75 - track_300)}

.param edge        = 1u
.param reset_open  = 100u
.param track_close = 105u
.param track_open  = {track_close + track}
.param read_time   = {track_open + edge + 10u}
.param stop_time   = {read_time + 10u}

.csparam track_time  = {track}
.csparam track_close = {track_close}
.csparam read_time   = {read_time}
.csparam stop_time   = {stop_time}

* gate drives
vreset  reset   0       pwl(0 {vdd} {reset_open} {vdd} {reset_open+edge} 0)
vresetb resetb  0       pwl(0 0 {reset_open} 0 {reset_open+edge} {vdd})
vtrack  track   0       pwl(0 0 {track_close} 0 {track_close+edge} {vdd}
+                           {track_open} {vdd} {track_open+edge} 0)
vtrackb trackb  0       pwl(0 {vdd} {track_close} {vdd} {track_close+edge} 0
+                           {track_open} 0 {track_open+edge} {vdd})

* ----------------------------------------------------------------------------
* Sampling capacitor and switches
* ----------------------------------------------------------------------------

* track switches
xtrackpn outp    track   platep  0       sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtrackpp outp    trackb  platep  vdd     sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtracknn outn    track   platen  0       sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtracknp outn    trackb  platen  vdd     sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* reset switch
xresetn  platep  reset   platen  0       sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xresetp  platep  resetb  platen  vdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

cs       platep  platen  2p

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000
.nodeset v(xdut.xp)={vcm} v(xdut.xn)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.xcore.ota1_bp)={vcm} v(xdut.xcore.ota1_bn)={vcm} v(xdut.xcore.ota2_bp)={vcm} v(xdut.xcore.ota2_bn)={vcm}

* Gear integration is needed for the optran run. With trapezoidal steps it
* stops on a too-small timestep at OTA1's input bulk at ss_cold in the 300 Hz
* range, and in the 75 Hz range it leaves the output drifting by about 1 mV
* over the tracking time, which would read as tracking error.
.option method=gear

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
* Operating point by Newton's iteration, then gmin and source stepping, and
* where all of them fail, as at the slow corner, by a 10000 s transient from
* zero. The transient is that long because the input bulks settle with time
* constants of up to 1000 s there.
optran 1 1 1 5 10000 0

save outp outn platep platen

* 300 Hz range
* The settled output is read just before the track switches close. It stays
* flat from the operating point to there, and the filter returns to it after
* the charge sharing.
let tstop = stop_time
tran 1u $&tstop 0 10u
let out = v(outp) - v(outn)
let held = v(platep) - v(platen)
meas tran settled_300_v find out at=$&track_close
meas tran held_300_v find held at=$&read_time
let error_300_mv = 1000 * abs(held_300_v - settled_300_v)
let track_300_ms = 1000 * track_time
print error_300_mv track_300_ms
set error_300 = "$&error_300_mv"

* 75 Hz range
* The optran setting is given again, because reset drops it.
alterparam range_75 = 1
reset
optran 1 1 1 5 10000 0
let tstop = stop_time
tran 1u $&tstop 0 10u
let out = v(outp) - v(outn)
let held = v(platep) - v(platen)
meas tran settled_75_v find out at=$&track_close
meas tran held_75_v find held at=$&read_time
let error_75_mv = 1000 * abs(held_75_v - settled_75_v)
let track_75_ms = 1000 * track_time
print error_75_mv track_75_ms

* Worst of both ranges
compose errors values ($error_300) ($&error_75_mv)
let error_mv = vecmax(errors)
print error_mv
.endc

.end
