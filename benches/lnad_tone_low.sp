Kelvane-D stepped tone at 2.44 GHz in the lowest gain setting, after the bank trim
.include lnad_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u

* GAIN CODE: 3 for the trim, then 0
eg0 g0s 0 vdd_s 0 1
eg1 g1s 0 vdd_s 0 1

.param pstart=-32
.include lnad_ladder.sp

* KLU: the sparse solver's figures in less time; this deck runs no .noise
.option reltol=1e-4 klu
.control
alter eg0 gain = 0
alter eg1 gain = 0
tran 2p 266n 0 10p
write tone.raw v(emfp) v(emfn) v(port3) v(port4)
.endc
.end
