* Lumped inductor, Q = 15 at 19 GHz

* Series loss sized for Q = 15 at the band centre
.subckt ind_q15 a b l=1n
.param q=15 f0=19e9
l1 a m {l}
r1 m b {2*3.14159265*f0*l/q}
.ends ind_q15
