rc low-pass with a known corner and noise
* ----------------------------------------------------------------------------
* rc.sp  1 Mohm and 1 nF, corner 159.15 Hz
* ----------------------------------------------------------------------------

vin     in      0       dc 0      ac 1
rseries in      out     1meg
cshunt  out     0       1n

.temp 27

.option gmin=1e-15

.control
set num_threads=1
ac dec 50 0.1 10k
write rc_ac.raw v(out)
noise v(out) vin dec 50 0.1 10k
setplot noise1
write rc_noise.raw onoise_spectrum
.endc

.end
