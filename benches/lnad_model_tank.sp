Kelvane-D model block: the tank with its drain coils at each bank code, from a current across TANKP and TANKN
.include ../ip/lnad.sp

vdd vdd 0 {vdd}
xdp vdd tankp lnad_drain
xdn vdd tankn lnad_drain
xtk tankp tankn b0 b1 vdd 0 lnad_tank

* BANK BITS: static levels from the supply, through 1 kohm
eb0 b0s 0 vdd 0 0
rb0 b0s b0 1k
eb1 b1s 0 vdd 0 0
rb1 b1s b1 1k

* TANK DRIVE: 1 A AC into TANKP and out of TANKN, so v(tankp,tankn) reads the
* differential impedance in ohm
itk tankn tankp dc 0 ac 1

.control
let k = 0
while k < 4
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  alter eb0 gain = $&b0
  alter eb1 gain = $&b1
  ac lin 1 2.44e9 2.44e9
  write tank_z{$&k}.raw v(tankp) v(tankn)
  noise v(tankp,tankn) itk lin 1 2.44e9 2.44e9
  write tank_noise{$&k}.raw onoise_spectrum
  setplot const
  let k = k + 1
end
.endc
.end
