Kelvane stepped single tone at 2.44 GHz, after the bank trim
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u

.include ladder.sp

* KLU: the sparse solver's figures in less time; this deck runs no .noise
.option reltol=1e-4 klu
.control
tran 2p 283n 0 15p
write tone.raw v(emf) v(port2)
.endc
.end
