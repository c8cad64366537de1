* Kelvane-D bench fixture: the differential LNA between four 50 ohm ports, bank
* and gain bits, and the bank trim in the highest gain setting
*
* Each deck adds the supply source vdd (node vdd_s), the reference iref, the EMFs
* at nodes emfp and emfn, and the gain bits' levels at g0s and g1s (the trim below
* runs in the setting they give at time 0, the highest). Port resistors are noiseless so that the noise
* bench can refer its figure to a 290 K source. The AC drive is differential
* (vtp and vtn in antiphase) until a deck changes it.
.include ../ip/lnad.sp

* SUPPLY ROUTE: 1 ohm and 1 nH
rsup vdd_s vdd_l 1
lsup vdd_l vdd 1n

* BANK BITS: static levels from the supply, through 1 kohm
eb0 b0s 0 vdd_s 0 0
rb0 b0s b0 1k
eb1 b1s 0 vdd_s 0 0
rb1 b1s b1 1k

* GAIN BITS: through 1 kohm from the deck's levels
rg0 g0s g0 1k
rg1 g1s g1 1k

* REFERENCE SHUNT
rref iref 0 1Meg

* INPUT PORTS: vtp and vtn carry the AC drive, emfp and emfn the deck's EMFs
vtp portp_s emfp dc 0 ac 0.5
rp1 portp_s port1 50 noisy=0
vtn portn_s emfn dc 0 ac 0.5 180
rp2 portn_s port2 50 noisy=0

xdut port1 port2 outp outn iref b0 b1 g0 g1 vdd 0 lnad

* LOADS: the mixer's 150 fF a side, the instrument's DC blocks and its 50 ohm ports
cmixp outp 0 150f
cblkp outp port3 1n
rp3 port3 emf3 50 noisy=0
vp3 emf3 0 dc 0 ac 0
cmixn outn 0 150f
cblkn outn port4 1n
rp4 port4 emf4 50 noisy=0
vp4 emf4 0 dc 0 ac 0

* BANK TRIM: the code with the highest differential gain at 2.44 GHz, code 3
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
  let g = mag(v(port3) - v(port4))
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
