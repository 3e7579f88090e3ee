alabulk-lowpass pseudo testbench
* ----------------------------------------------------------------------------
* pseudo.sp  pseudo-resistor corners and input bulk DC
* ----------------------------------------------------------------------------

.include ../circuits/lowpass.sp

* ----------------------------------------------------------------------------
* Filter, supplies and load
* ----------------------------------------------------------------------------

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   lowpass

vdd     vdd     0       {vdd}
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       0

vinp    sourcep 0       {vcm}
vinn    sourcen 0       {vcm}
rinp    sourcep inp     100k
rinn    sourcen inn     100k

cload   outp    outn    2p

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* An AC current into the middle well of each pseudo-resistor, one at a time
iprobe11  0  xdut.xcore.ota1_r1  dc 0  ac 0
iprobe12  0  xdut.xcore.ota1_r2  dc 0  ac 0
iprobe13  0  xdut.xcore.ota1_r3  dc 0  ac 0
iprobe14  0  xdut.xcore.ota1_r4  dc 0  ac 0
iprobe21  0  xdut.xcore.ota2_r1  dc 0  ac 0
iprobe22  0  xdut.xcore.ota2_r2  dc 0  ac 0
iprobe23  0  xdut.xcore.ota2_r3  dc 0  ac 0
iprobe24  0  xdut.xcore.ota2_r4  dc 0  ac 0

* A replica of the OTA's input capacitor, 31.6 um square as in ota, driven
* alone so that its capacitance at this corner can be read.
vcref   cref    0       dc 0  ac 0
xcref   cref    0       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000
.nodeset v(xdut.xp)={vcm} v(xdut.xn)={vcm} v(outp)={vcm} v(outn)={vcm}
+ v(xdut.xcore.ota1_bp)={vcm} v(xdut.xcore.ota1_bn)={vcm} v(xdut.xcore.ota2_bp)={vcm} v(xdut.xcore.ota2_bn)={vcm}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Gear integration keeps the 5 s steps of the optran run from leaving the
* fast nodes ringing around their DC, which trapezoidal steps do.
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

save xdut.xcore.ota1_bp xdut.xcore.ota1_bn xdut.xcore.ota2_bp xdut.xcore.ota2_bn vcm vcref#branch
save xdut.xcore.ota1_r1 xdut.xcore.ota1_r2 xdut.xcore.ota1_r3 xdut.xcore.ota1_r4
save xdut.xcore.ota2_r1 xdut.xcore.ota2_r2 xdut.xcore.ota2_r3 xdut.xcore.ota2_r4
* The bulks are read from the operating point itself, the one that the AC
* runs below use. With 10 s steps at ss_cold the fallback under a transient
* had not finished after 13 minutes, while under op it took seconds.
op

* Bulk DC against VCM
foreach ota 1 2
  foreach bulk bp bn
    let bulk_v = v(xdut.xcore.ota{$ota}_{$bulk})
    let bulk_dc_mv = 1000 * (bulk_v - v(vcm))
    echo "xota{$ota} {$bulk}"
    print bulk_dc_mv
  end
end

* Capacitance of one input capacitor
alter @vcref[acmag] = 1
ac lin 1 10 10
let cb = imag(-i(vcref)) / (2 * pi * 10)
set cb = "$&cb"
alter @vcref[acmag] = 0

* Corner of each input capacitor with its own pseudo-resistor
* The middle well's admittance at 10 Hz has the two legs' conductances, ga and
* gb, as its real part, because both outer ends are held by far lower
* impedances there. The legs' series resistance 1/ga + 1/gb is at least
* 4/(ga + gb), so the corner printed is an upper bound, exact for equal legs.
set worst = 0
foreach ota 1 2
  foreach pair 1 2 3 4
    alter @iprobe{$ota}{$pair}[acmag] = 1
    ac lin 1 10 10
    let conductance = real(1 / v(xdut.xcore.ota{$ota}_r{$pair}))
    alter @iprobe{$ota}{$pair}[acmag] = 0
    if conductance le 0
      echo "Error: xota{$ota} pseudo-resistor {$pair} has a conductance at or below zero"
    end
    let corner = conductance / (8 * pi * $cb)
    let resistance = 4 / conductance
    echo "xota{$ota} pseudo-resistor {$pair}: $&resistance ohm, $&corner Hz"
    if corner gt $worst
      set worst = "$&corner"
    end
  end
end
let corner_hz = $worst
print corner_hz
echo "input capacitor $cb F"
.endc

.end
