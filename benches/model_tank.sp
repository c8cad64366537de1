Kelvane model block: the drain tank with its coil at each bank code, from a current at TANK and at the core's VDD
.include ../ip/lna.sp

* SUPPLY: the core's VDD node vddc meets the supply as in the whole circuit, through the
* bench fixture's route (1 ohm, 1 nH) and lna's own (64 pH, 0.25 ohm). RL, the fixed MIMs,
* the drain coil and the 45 pF decoupling return there, and so do the input stage's dumped
* units and the follower's drain, whose currents reach TANK through it.
vdd vdd 0 {vdd}
rsup vdd vdd_l 1
lsup vdd_l vdd_b 1n
lvdd vdd_b vdd_r 64p
rvdd vdd_r vddc 0.25

xdrain vddc tank lna_drain
xtk tank b0 b1 vddc 0 lna_tank

* BANK BITS: static levels from the supply, through 1 kohm
eb0 b0s 0 vdd 0 0
rb0 b0s b0 1k
eb1 b1s 0 vdd 0 0
rb1 b1s b1 1k

* DRIVES: 1 A AC into TANK or into the core's VDD node, so v(tank) reads the impedance
* and the transimpedance in ohm
itk 0 tank dc 0 ac 1
isup 0 vddc dc 0 ac 0

.control
let k = 0
while k < 4
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  alter eb0 gain = $&b0
  alter eb1 gain = $&b1
  ac lin 1 2.44e9 2.44e9
  write tank_z{$&k}.raw v(tank) v(vddc)
  alter itk acmag = 0
  alter isup acmag = 1
  ac lin 1 2.44e9 2.44e9
  write tank_s{$&k}.raw v(tank) v(vddc)
  alter isup acmag = 0
  alter itk acmag = 1
  noise v(tank) itk lin 1 2.44e9 2.44e9
  write tank_noise{$&k}.raw onoise_spectrum
  setplot const
  let k = k + 1
end
.endc
.end
