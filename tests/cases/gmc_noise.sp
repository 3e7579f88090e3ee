Gm-C loop with a noise resistor at each OTA input
* ----------------------------------------------------------------------------
* gmc_noise.sp  model_loops.toml lossy loop, 1 Mohm and 2 Mohm noise sources
* ----------------------------------------------------------------------------
* The transconductors are VCCS and the node losses VCCS across their own
* nodes, so that the two resistors in series with the OTA inputs are the
* only noise sources.

vin     in      0       dc 0      ac 1
rin1    in      in1     1meg
rin2    x       in2     2meg

g1      0       x       in1     0       30e-9
g1out   x       0       out     0       31e-9
gloss1  x       0       x       0       5e-9
c1      x       0       36p

g2      0       out     in2     0       28e-9
g2out   out     0       out     0       29e-9
gloss2  out     0       out     0       8e-9
c2      out     0       15p

.temp 27

.option gmin=1e-15

.control
set num_threads=1
ac dec 20 1 1k
write gmc_ac.raw v(out)
noise v(out) vin dec 20 1 1k
setplot previous
write gmc_noise.raw onoise_spectrum
.endc

.end
