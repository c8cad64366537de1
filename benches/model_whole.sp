Kelvane model reference: the whole circuit's S21 at 2.44 GHz after the bank and gain trims, and at every gain code
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemf emf 0 0

.control
* AT THE TRIMS the fixture chose
ac lin 1 2.44e9 2.44e9
write whole_ac.raw v(port2)

* EACH GAIN CODE k, 0 to 31, at the trimmed bank code, for the model's gain against the code
setplot const
let k = 0
while k < 32
  let t4 = floor(k/16)
  let t3 = floor((k - 16*t4)/8)
  let t2 = floor((k - 16*t4 - 8*t3)/4)
  let t1 = floor((k - 16*t4 - 8*t3 - 4*t2)/2)
  let t0 = k - 16*t4 - 8*t3 - 4*t2 - 2*t1
  alter et0 gain = $&t0
  alter et1 gain = $&t1
  alter et2 gain = $&t2
  alter et3 gain = $&t3
  alter et4 gain = $&t4
  ac lin 1 2.44e9 2.44e9
  write whole_t{$&k}.raw v(port2)
  setplot const
  let k = k + 1
end
.endc
.end
