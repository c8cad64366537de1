Kelvane-D model reference: the whole circuit's Sdd21 at 2.44 GHz in each gain setting, after the bank trim
.include lnad_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemfp emfp 0 0
vemfn emfn 0 0

* GAIN CODE 3 for the trim
eg0 g0s 0 vdd_s 0 1
eg1 g1s 0 vdd_s 0 1

* The fixture's drive is 1 V differential (vtp and vtn in antiphase), so
* Sdd21 = 2 |v(port3) - v(port4)| with the common mode at rest
.control
setplot const
let g = 3
while g >= 0
  let g1 = floor(g/2)
  let g0 = g - 2*g1
  alter eg0 gain = $&g0
  alter eg1 gain = $&g1
  set gs = "$&g"
  ac lin 1 2.44e9 2.44e9
  write whole_g{$gs}.raw v(port3) v(port4)
  setplot const
  let g = g - 1
end
.endc
.end
