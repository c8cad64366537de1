* Kelvane bench fixture: the LNA between its ports, bank and gain trim bits, and the
* two trims
*
* Each deck adds the supply source vdd (node vdd_s), the reference iref and the EMF
* at node emf. Both port resistors are noiseless so that the noise bench can
* refer its figure to a 290 K source.
.include ../ip/lna.sp

* SUPPLY ROUTE: 1 ohm and 1 nH
rsup vdd_s vdd_l 1
lsup vdd_l vdd 1n

* BANK BITS: static levels from the supply, through 1 kohm
eb0 b0s 0 vdd_s 0 0
rb0 b0s b0 1k
eb1 b1s 0 vdd_s 0 0
rb1 b1s b1 1k

* GAIN TRIM BITS: static levels from the supply, through 1 kohm, as the bank's
et0 t0s 0 vdd_s 0 0
rt0 t0s t0 1k
et1 t1s 0 vdd_s 0 0
rt1 t1s t1 1k
et2 t2s 0 vdd_s 0 0
rt2 t2s t2 1k
et3 t3s 0 vdd_s 0 0
rt3 t3s t3 1k
et4 t4s 0 vdd_s 0 0
rt4 t4s t4 1k

* REFERENCE SHUNT
rref iref 0 1Meg

* PORT 1: vtrim carries the AC drive, emf the deck's transient EMF
vtrim port_s emf dc 0 ac 1
rp1 port_s port1 50 noisy=0

xdut port1 out iref b0 b1 t0 t1 t2 t3 t4 vdd 0 lna

* LOAD: the mixer's 150 fF, the instrument's DC block and its 50 ohm port
cmix out 0 150f
cblk out port2 1n
rp2 port2 emf2 50 noisy=0
vp2 emf2 0 dc 0 ac 0

* BANK TRIM at gain code 0: the bank code with the highest S21 at 2.44 GHz
.control
let gbest = 0
let cbest = 0
let k = 0
while k < 4
  let b1 = floor(k/2)
  let b0 = k - 2*b1
  alter eb0 gain = $&b0
  alter eb1 gain = $&b1
  ac lin 1 2.44e9 2.44e9
  let g = mag(v(port2))
  if g > gbest
    let gbest = g
    let cbest = k
  end
  setplot const
  let k = k + 1
end
let b1 = floor(cbest/2)
let b0 = cbest - 2*b1
alter eb0 gain = $&b0
alter eb1 gain = $&b1
echo code = $&cbest

* GAIN TRIM, with the bank set: the largest gain code k whose S21 stays at least
* 8 dB plus a 0.05 dB guard (the transient's gain against S21) over the band's 35
* points; S21 falls with k. k = 0's lowest S21 and 20 log((50-k)/50) give the first
* guess. The search keeps the highest code known to pass (lo) and the lowest known
* to fail (hi): from the guess it steps up (or down) by 1, 2, 4 ... until the
* result turns, then halves the bracket, so a right guess takes two AC runs and a
* far one about ten. Where k = 0 misses the bound, k stays 0. Every vector is made
* here in the constants' plot, so that the AC runs' plots assign to it.
let glim = 8.05
let smin = 0
let kt = 0
let runs = 0
let pass = 0
let dir = 0
let jump = 1
let t0 = 0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
ac lin 35 2.4e9 2.4835e9
let smin = vecmin(db(2*v(port2)))
setplot const
let lo = 0
let hi = 32
if smin < glim
  let hi = 1
end
let kt = floor(50 - 50*10^((glim - smin)/20))
if kt > 31
  let kt = 31
end
if kt < 1
  let kt = 1
end
while hi - lo > 1 and runs < 12
  let runs = runs + 1
  let t4 = floor(kt/16)
  let t3 = floor((kt - 16*t4)/8)
  let t2 = floor((kt - 16*t4 - 8*t3)/4)
  let t1 = floor((kt - 16*t4 - 8*t3 - 4*t2)/2)
  let t0 = kt - 16*t4 - 8*t3 - 4*t2 - 2*t1
  alter et0 gain = $&t0
  alter et1 gain = $&t1
  alter et2 gain = $&t2
  alter et3 gain = $&t3
  alter et4 gain = $&t4
  ac lin 35 2.4e9 2.4835e9
  let smin = vecmin(db(2*v(port2)))
  setplot const
  let pass = 0
  if smin >= glim
    let pass = 1
    let lo = kt
  else
    let hi = kt
  end
* step on while the result stays as the guess's (dir 1 up, -1 down), else halve
  if dir = 0
    let dir = 2*pass - 1
  end
  if dir = 2*pass - 1
    let kt = kt + dir*jump
    let jump = 2*jump
  else
    let dir = 2
    let kt = floor((lo + hi)/2)
  end
  if kt >= hi or kt <= lo
    let kt = floor((lo + hi)/2)
  end
end
let t4 = floor(lo/16)
let t3 = floor((lo - 16*t4)/8)
let t2 = floor((lo - 16*t4 - 8*t3)/4)
let t1 = floor((lo - 16*t4 - 8*t3 - 4*t2)/2)
let t0 = lo - 16*t4 - 8*t3 - 4*t2 - 2*t1
alter et0 gain = $&t0
alter et1 gain = $&t1
alter et2 gain = $&t2
alter et3 gain = $&t3
alter et4 gain = $&t4
echo trim = $&lo
.endc
