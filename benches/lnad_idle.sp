Kelvane-D idle supply current in the highest setting: func's power-up with no tone, for the mismatch samples
.include lnad_fixture.sp

* POWER-UP: as func, supply in 100 ns, reference from 50 to 150 ns
vdd vdd_s 0 dc {vdd} pwl(0 0 100n {vdd})
iref 0 iref dc 390u pwl(0 0 50n 0 150n 390u)

* GAIN CODE 3 throughout, the bits following the supply as in func
eg0 g0s 0 vdd_s 0 1
eg1 g1s 0 vdd_s 0 1

* NO TONE: a current needs none
vemfp emfp 0 0
vemfn emfn 0 0

* STEPS: up to 500 ps, as func while idle; 10 ns past func's idle window (700-800 ns,
* where the gate's RC from VB has settled) so the window lies inside. KLU: the sparse
* solver's figures in less time; this deck runs no .noise
.option trtol=1 reltol=1e-4 klu

.control
tran 5p 0.81u 0 500p
write idle.raw i(vdd)
.endc
.end
