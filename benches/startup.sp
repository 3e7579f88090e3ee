alabulk-lowpass startup testbench
* ----------------------------------------------------------------------------
* startup.sp  power-up to settled outputs in the 75 Hz range
* ----------------------------------------------------------------------------

.include ../circuits/lowpass.sp

* ----------------------------------------------------------------------------
* Filter, supplies and load
* ----------------------------------------------------------------------------

xdut    vdd     0       inp     inn     outp    outn    vcm     iref    range   lowpass

vdd     vdd     0       pwl(0 0 100u {vdd})
vcm     vcm     0       {vcm}
iref    vdd     iref    5n
vrange  range   0       pwl(0 0 100u {vdd})

vinp    sourcep 0       {vcm}
vinn    sourcen 0       {vcm}
rinp    sourcep inp     100k
rinn    sourcen inn     100k

cload   outp    outn    2p

* itl1 is raised from 100 because the operating point's first transient step
* at ss and 0 C runs out of iterations on a pseudo-resistor's middle well.
.option gmin=1e-18 itl1=1000

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
save xdut.xp xdut.xn outp outn vcm

* Power-up from zero
* The run starts with uic rather than from an operating point, because the
* operating point at zero supply is very slow to find at the slow corner.
* No node is preset: with uic a nodeset becomes the starting state, and X,
* the outputs and the bulks would then start at VCM.
tran 10u 100m 0 50u uic

* Settling condition
let cm_x = abs((v(xdut.xp) + v(xdut.xn)) / 2 - v(vcm))
let cm_out = abs((v(outp) + v(outn)) / 2 - v(vcm))
let diff_x = abs(v(xdut.xp) - v(xdut.xn))
let diff_out = abs(v(outp) - v(outn))
let unsettled = (cm_x gt 25m) or (cm_out gt 25m) or (diff_x gt 10m) or (diff_out gt 10m)

* The last entry into the window counts only if the outputs stay there.
meas tran settled_s when unsettled=0.5 fall=last
let final = unsettled[length(unsettled) - 1]
if final gt 0.5
  echo "Error: the outputs are outside the settling window at the end of the run"
end
let time_ms = 1000 * settled_s
print time_ms
.endc

.end
