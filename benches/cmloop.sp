alabulk-lowpass cmloop testbench
* ----------------------------------------------------------------------------
* cmloop.sp  common-mode loop margin by double injection
* ----------------------------------------------------------------------------

.include ../circuits/lowpass.sp

* ----------------------------------------------------------------------------
* Filter with open sense taps, supplies and load
* ----------------------------------------------------------------------------

.param range_75 = 0

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   xp      xn
+       sense1p sense1n sense2p sense2n lowpass_core

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       {range_75*vdd}

vinp    sourcep 0       {vcm}
vinn    sourcen 0       {vcm}
rinp    sourcep inp     100k
rinn    sourcen inn     100k

cload   outp    outn    2p

* Injection between each OTA's outputs and its sense taps, in common mode
* Each voltage source has its positive side on the tap and each current source
* drives the tap, which the signs of the loop-gain formula below assume.
vinject1p  sense1p  xp       dc 0  ac 0
vinject1n  sense1n  xn       dc 0  ac 0
iinject1p  0        sense1p  dc 0  ac 0
iinject1n  0        sense1n  dc 0  ac 0
vinject2p  sense2p  outp     dc 0  ac 0
vinject2n  sense2n  outn     dc 0  ac 0
iinject2p  0        sense2p  dc 0  ac 0
iinject2n  0        sense2n  dc 0  ac 0

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000
.nodeset v(xp)={vcm} v(xn)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.ota1_bp)={vcm} v(xdut.ota1_bn)={vcm} v(xdut.ota2_bp)={vcm} v(xdut.ota2_bn)={vcm}

* Gear integration keeps the 5 s steps of the optran run from leaving the
* fast nodes ringing around their DC, which trapezoidal steps do. This deck
* runs no transient of its own.
.option method=gear

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Tian's double injection (R. Tian et al., "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001): one run with the
* voltage sources, one with the current sources, at one OTA at a time.
.control
set measured = 1
set worst = 1e9
foreach range 300 75
  if $range eq 75
    alterparam range_75 = 1
  else
    alterparam range_75 = 0
  end
  reset

  * Operating point as in the other benches, given after each reset because
  * reset drops it: Newton's iteration, gmin and source stepping, then a
  * 10000 s transient from zero where those fail, as at the slow corner.
  optran 1 1 1 5 10000 0

  foreach ota 1 2
    save sense{$ota}p sense{$ota}n vinject{$ota}p#branch vinject{$ota}n#branch

    alter @vinject{$ota}p[acmag] = 1
    alter @vinject{$ota}n[acmag] = 1
    ac dec 20 0.1 10meg
    set voltage_run = $curplot
    let vx = (v(sense{$ota}p) + v(sense{$ota}n)) / 2
    let ix = (i(vinject{$ota}p) + i(vinject{$ota}n)) / 2

    alter @vinject{$ota}p[acmag] = 0
    alter @vinject{$ota}n[acmag] = 0
    alter @iinject{$ota}p[acmag] = 1
    alter @iinject{$ota}n[acmag] = 1
    ac dec 20 0.1 10meg
    let vx = (v(sense{$ota}p) + v(sense{$ota}n)) / 2
    let ix = (i(vinject{$ota}p) + i(vinject{$ota}n)) / 2
    alter @iinject{$ota}p[acmag] = 0
    alter @iinject{$ota}n[acmag] = 0

    * Loop gain, and its magnitude at 0.1 Hz
    let i1 = {$voltage_run}.ix
    let v1 = {$voltage_run}.vx
    let loop = -1 / (1 - 1 / (2 * (i1 * vx - v1 * ix) + v1 + ix))
    let loop_mag = mag(loop)
    let loop_phase = cph(loop) * 180 / pi
    if abs(loop_phase[0]) gt 90
      echo "Error: the common-mode loop of xota{$ota} is not negative feedback at low frequency"
    end
    let loop_{$range}_ota{$ota}_db = db(loop_mag[0])
    print loop_{$range}_ota{$ota}_db

    * Phase margin, only where the gain falls through one
    * A failed meas keeps the value of the one before, so each is started
    * from a value that no crossing can give and tested before it is used.
    let last = length(loop_mag) - 1
    let crossing_hz = -1
    let crossing_deg = 1e9
    if (vecmax(loop_mag) gt 1) and (loop_mag[last] lt 1)
      meas ac crossing_hz when loop_mag=1 fall=1
    end
    if crossing_hz gt 0
      meas ac crossing_deg find loop_phase at=$&crossing_hz
    end
    if crossing_deg lt 1e8
      let margin = 180 + crossing_deg
      let pm_{$range}_ota{$ota}_deg = margin
      print pm_{$range}_ota{$ota}_deg
      if margin lt $worst
        set worst = "$&margin"
      end
    else
      echo "xota{$ota} in the {$range} Hz range: no unity crossing of the loop gain, no phase margin"
      set measured = 0
    end
  end
end

* Worst of both OTAs and both ranges, only where all four were measured
if $measured eq 1
  let pm_deg = $worst
  print pm_deg
end
.endc

.end
