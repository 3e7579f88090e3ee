tone with a known third harmonic
* ----------------------------------------------------------------------------
* tone.sp  60 Hz sine carrying 1% of third harmonic
* ----------------------------------------------------------------------------

vfund   in      mid     sin(0 0.2 60 0 0 0)
vthird  mid     0       sin(0 2m 180 0 0 90)
rload   in      0       1meg

.option gmin=1e-15

.control
set num_threads=1
tran 20u 50m 0 20u
write tone.raw v(in)
.endc

.end
