Kelvane model block: the drain tank with its coil at each bank code, from a current at TANK
.include ../ip/lna.sp

vdd vdd 0 {vdd}
xdrain vdd tank lna_drain
xtk tank b0 b1 vdd 0 lna_tank

* BANK BITS: static levels from the supply, through 1 kohm
eb0 b0s 0 vdd 0 0
rb0 b0s b0 1k
eb1 b1s 0 vdd 0 0
rb1 b1s b1 1k

* TANK DRIVE: 1 A AC, so v(tank) reads the impedance in ohm
itk 0 tank dc 0 ac 1

.control
let k = 0
while k < 4
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  alter eb0 gain = $&b0
  alter eb1 gain = $&b1
  ac lin 1 2.44e9 2.44e9
  write tank_z{$&k}.raw v(tank)
  noise v(tank) itk lin 1 2.44e9 2.44e9
  write tank_noise{$&k}.raw onoise_spectrum
  setplot const
  let k = k + 1
end
.endc
.end
