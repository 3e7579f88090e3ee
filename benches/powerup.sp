alabulk-lowpass powerup testbench
* ----------------------------------------------------------------------------
* powerup.sp  input bulks and 60 Hz gain after power-up from zero
* ----------------------------------------------------------------------------

.include ../circuits/lowpass.sp

* ----------------------------------------------------------------------------
* Filter, supplies and load
* ----------------------------------------------------------------------------

.param tone  = 0
.param start = 0

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   lowpass

* VCM is half of the supply, so it ramps with it. With start = 1 both are
* at their full value from the outset, for a run from the operating point.
vdd     vdd     0       pwl(0 {start*vdd} 100u {vdd})
vcm     vcm     0       pwl(0 {start*vcm} 100u {vcm})
iref    vdd     iref    5n
vrange  range   0       0

vtonep  sourcep vcm     sin(0 {tone} 60 0 0 0)
vtonen  sourcen vcm     sin(0 {tone} 60 0 0 180)
rinp    sourcep inp     100k
rinn    sourcen inn     100k

cload   outp    outn    2p

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000
.nodeset v(xdut.xp)={vcm} v(xdut.xn)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.xcore.ota1_bp)={vcm} v(xdut.xcore.ota1_bn)={vcm} v(xdut.xcore.ota2_bp)={vcm} v(xdut.xcore.ota2_bn)={vcm}

* Gear integration for the long steps of the settling run, as in the pseudo
* and cmloop benches
.option method=gear

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
* Bulk settling from zero supply, without the tone
* The runs from zero use uic, so that no operating point is sought. The run
* lasts more than ten times the slowest settling seen at ss_cold, and its
* last point is taken as each bulk's final value.
* At ss_cold the final values move by a few mV with the largest step, because
* the junction currents that hold the bulks are near 1e-18 A at 0 C. Steps of
* 2 s leave the least drift over the second half of the run.
save vcm xdut.xcore.ota1_bp xdut.xcore.ota1_bn xdut.xcore.ota2_bp xdut.xcore.ota2_bn
tran 1 20000 0 2 uic

set worst = 0
set drift = 0
set early = 0
set late = 0
let last = length(time) - 1
foreach ota 1 2
  foreach bulk bp bn
    let bulk_v = v(xdut.xcore.ota{$ota}_{$bulk})
    let final = bulk_v[last]
    let final_mv = 1000 * (final - v(vcm)[last])
    echo "xota{$ota} {$bulk} ends $&final_mv mV from VCM"

    * Last entry into 1 mV of the final value
    let deviation = abs(bulk_v - final)
    let settle = 0
    if vecmax(deviation) gt 1m
      meas tran settle when deviation=1m fall=last
    end
    let settle_ota{$ota}_{$bulk}_s = settle
    print settle_ota{$ota}_{$bulk}_s
    if settle gt $worst
      set worst = "$&settle"
    end

    * Distance from the final value at 10 ms and 1 s
    meas tran early_v find bulk_v at=10m
    meas tran late_v find bulk_v at=1
    let early_change = abs(early_v - final)
    let late_change = abs(late_v - final)
    if early_change gt $early
      set early = "$&early_change"
    end
    if late_change gt $late
      set late = "$&late_change"
    end

    * Change over the second half of the run
    meas tran half_v find bulk_v at=10000
    let change = abs(half_v - final)
    if change gt $drift
      set drift = "$&change"
    end
  end
end
let settle_s = $worst
let bulk_10ms_mv = 1000 * $early
let bulk_1s_mv = 1000 * $late
let drift_mv = 1000 * $drift
print settle_s bulk_10ms_mv bulk_1s_mv drift_mv
if drift_mv gt 0.1
  echo "Error: a bulk moved by more than 0.1 mV over the second half of the run"
end

* 60 Hz gain after power-up, and settled
* 25 mV peak on each input pin. Each gain is taken by DFT over one period of
* the tone: from 10 ms and from 1 s after the supply starts to rise, and from
* 20 ms into a run from the operating point that the other benches use.
alterparam tone = 25m
reset
save sourcep sourcen outp outn
tran 20u 1.02 0 20u uic
set powerup_run = $curplot

alterparam start = 1
reset
optran 1 1 1 1 10000 0
save sourcep sourcen outp outn
tran 20u 36.67m 0 20u
set settled_run = $curplot

foreach window 1 2 3
  if $window eq 1
    setplot $powerup_run
    set begin = 0.01
    set label = "10ms"
  end
  if $window eq 2
    setplot $powerup_run
    set begin = 1
    set label = "1s"
  end
  if $window eq 3
    setplot $settled_run
    set begin = 0.02
    set label = "settled"
  end
  let output = v(outp) - v(outn)
  let input = v(sourcep) - v(sourcen)
  let output_cos = output * cos(2 * pi * 60 * time)
  let output_sin = output * sin(2 * pi * 60 * time)
  let input_cos = input * cos(2 * pi * 60 * time)
  let input_sin = input * sin(2 * pi * 60 * time)
  let stop = $begin + 1 / 60
  meas tran out_c integ output_cos from=$begin to=$&stop
  meas tran out_s integ output_sin from=$begin to=$&stop
  meas tran in_c integ input_cos from=$begin to=$&stop
  meas tran in_s integ input_sin from=$begin to=$&stop
  let gain = db(sqrt(out_c^2 + out_s^2) / sqrt(in_c^2 + in_s^2))
  let gain_{$label}_db = gain
  print gain_{$label}_db
  set gain{$window} = "$&gain"
end

* Departure from the settled gain
let shift_10ms_db = $gain1 - $gain3
let shift_1s_db = $gain2 - $gain3
print shift_10ms_db shift_1s_db
.endc

.end
