* Lumped inductor with Q = 6 at 8 GHz, spread by lscale
.subckt ind_q6 a b l=2n
* series R held at its nominal value, so Q moves with lscale
lind a mid {l*lscale}
rser mid b {2*3.14159265*8e9*l/6}
.ends ind_q6
