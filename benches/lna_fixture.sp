* Kelvane bench fixture: the LNA between its ports, bank bits, and the trim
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

* REFERENCE SHUNT
rref iref 0 1Meg

* PORT 1: vtrim carries the AC drive, emf the deck's transient EMF
vtrim port_s emf dc 0 ac 1
rp1 port_s port1 50 noisy=0

xdut port1 out iref b0 b1 vdd 0 lna

* LOAD: the mixer's 150 fF, the instrument's DC block and its 50 ohm port
cmix out 0 150f
cblk out port2 1n
rp2 port2 emf2 50 noisy=0
vp2 emf2 0 dc 0 ac 0

* BANK TRIM: the code with the highest S21 at 2.44 GHz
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
.endc
