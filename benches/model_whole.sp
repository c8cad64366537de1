Kelvane model reference: the whole circuit's S21 at 2.44 GHz, after the bank trim
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemf emf 0 0

.control
ac lin 1 2.44e9 2.44e9
write whole_ac.raw v(port2)
.endc
.end
