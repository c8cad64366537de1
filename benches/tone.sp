Kelvane stepped single tone at 2.44 GHz, after the bank trim
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u

.include ladder.sp

.option reltol=1e-4
.control
tran 2p 414n 0 10p
write tone.raw v(emf) v(port2)
.endc
.end
