Kelvane-D stepped tone at 2.44 GHz in a middle gain setting, after the bank trim
.include lnad_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u

* GAIN CODE: 3 for the trim, then the setting (1 or 2, from --at setting=N)
eg0 g0s 0 vdd_s 0 1
eg1 g1s 0 vdd_s 0 1
.param setting=2
.csparam setting={setting}

.param pstart=-36
.include lnad_ladder.sp

* KLU: the sparse solver's figures in less time; this deck runs no .noise
.option reltol=1e-4 klu
.control
let g1 = floor(setting/2)
let g0 = setting - 2*g1
alter eg0 gain = $&g0
alter eg1 gain = $&g1
tran 2p 283n 0 10p
write tone.raw v(emfp) v(emfn) v(port3) v(port4)
.endc
.end
