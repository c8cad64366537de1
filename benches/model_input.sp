Kelvane model block: the input stage with its coils from a 50 ohm source, drain and VDD pin held at VDD, at the trimmed gain code and over every code
.include ../ip/lna.sp

vdd vdd 0 {vdd}

* BIAS: the bias block from the bench reference
iref 0 iref 390u
rref iref 0 1Meg
xbi iref vb vc vbsf vdd 0 lna_bias

* SOURCE: vtrim carries the AC drive, emf the stepped tone
vtrim port_s emf dc 0 ac 1
rp1 port_s port1 50 noisy=0
.include ladder.sp

xgate port1 rfin lna_gate
xin rfin vb vc src d t0 t1 t2 t3 t4 vddin 0 lna_input
xsrc src 0 lna_source

* GAIN CODE: static levels on T4..T0 from the supply through 1 kohm, as the fixture's.
* The model bench sets tbit0..tbit4 to the bits of the code that the whole circuit's
* trim chose, so the first runs are at that code.
et0 t0s 0 vdd 0 {tbit0}
rt0 t0s t0 1k
et1 t1s 0 vdd 0 {tbit1}
rt1 t1s t1 1k
et2 t2s 0 vdd 0 {tbit2}
rt2 t2s t2 1k
et3 t3s 0 vdd 0 {tbit3}
rt3 t3s t3 1k
et4 t4s 0 vdd 0 {tbit4}
rt4 t4s t4 1k

* DRAIN: held at the tank's DC level; -i(vd) is the current the stage draws
vd d 0 dc {vdd} ac 0
hsense sense 0 vd 1

* VDD PIN: held at VDD on its own source; -i(vdin) is the current that the dumped units
* draw from the core's VDD node (the trim's inverters draw none at AC)
vdin vddin 0 dc {vdd}

.option reltol=1e-4
.control
op
let id_ma = -1e3*i(vd)
echo id_ma = $&id_ma

* Gm at the trimmed code: drain current per volt of EMF, and the dumped units' current
ac lin 1 2.44e9 2.44e9
write input_gm.raw i(vd) i(vdin)

* OUTPUT ADMITTANCE, the input terminated, and the dumped units' current per volt at the drain
alter vtrim acmag = 0
alter vd acmag = 1
ac lin 1 2.44e9 2.44e9
write input_yout.raw i(vd) i(vdin)

* DRAIN NOISE CURRENT, the source resistor noiseless
alter vd acmag = 0
alter vtrim acmag = 1
noise v(sense) vtrim lin 1 2.44e9 2.44e9
write input_noise.raw onoise_spectrum

* STEPPED TONE at the trimmed code, the ladder of the tone bench
tran 2p 283n 0 15p
write input_tone.raw v(emf) i(vd)

* EACH CODE k, 0 to 31, last, since it leaves the bits at 31: Gm, the output admittance
* and the drain noise current, with the dumped units' currents, at one frequency.
* Gm(k) / Gm(0) is the share of M1's signal current that code k leaves on the tank; the
* model composes each code's gain and noise from these.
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
  write input_gm{$&k}.raw i(vd) i(vdin)
  alter vtrim acmag = 0
  alter vd acmag = 1
  ac lin 1 2.44e9 2.44e9
  write input_yout{$&k}.raw i(vd) i(vdin)
  alter vd acmag = 0
  alter vtrim acmag = 1
  noise v(sense) vtrim lin 1 2.44e9 2.44e9
  write input_noise{$&k}.raw onoise_spectrum
  setplot const
  let k = k + 1
end
.endc
.end
