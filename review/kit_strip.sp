kit_strip: junction current of one diffusion strip
* ----------------------------------------------------------------------------
* kit_strip.sp  junction current of one CMFB half's strips
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Halves with both strips on one net, bulk forward biased by VDD/2
* ----------------------------------------------------------------------------
* Source and drain sit on the same net, so no channel current flows and the
* bulk current is the two strips' junctions. An end strip is 0.29 um long
* with three free edges, a shared one gives each neighbour half its area and
* one short edge, as Magic extracts them from layout/ota.py.
vnend   nend    0       {vdd/2}
xnend   0 0 0   nend    sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.3654 ad=0.3654 ps=3.1  pd=3.1
vnshr   nshr    0       {vdd/2}
xnshr   0 0 0   nshr    sky130_fd_pr__nfet_01v8_lvt w=1.26 l=6.3  as=0.1827 ad=0.1827 ps=1.55 pd=1.55

vdd     vdd     0       {vdd}
vpend   pend    0       {vdd/2}
xpend   vdd vdd vdd pend sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1 as=0.3654 ad=0.3654 ps=3.1  pd=3.1
vpshr   pshr    0       {vdd/2}
xpshr   vdd vdd vdd pshr sky130_fd_pr__pfet_01v8_lvt w=1.26 l=1 as=0.1827 ad=0.1827 ps=1.55 pd=1.55

.option gmin=1e-18

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
op
let n_end_pa = 0.5e12 * abs(i(vnend))
let n_shared_pa = 0.5e12 * abs(i(vnshr))
let p_end_pa = 0.5e12 * abs(i(vpend))
let p_shared_pa = 0.5e12 * abs(i(vpshr))
print n_end_pa n_shared_pa p_end_pa p_shared_pa
.endc

.end
