Kelvane model block: the input stage with its coils from a 50 ohm source, drain held at VDD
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
xin rfin vb vc src d vdd 0 lna_input
xsrc src 0 lna_source

* DRAIN: held at the tank's DC level; -i(vd) is the current the stage draws
vd d 0 dc {vdd} ac 0
hsense sense 0 vd 1

.option reltol=1e-4
.control
op
let id_ma = -1e3*i(vd)
echo id_ma = $&id_ma

* Gm: drain current per volt of EMF
ac lin 1 2.44e9 2.44e9
write input_gm.raw i(vd)

* OUTPUT ADMITTANCE, the input terminated
alter vtrim acmag = 0
alter vd acmag = 1
ac lin 1 2.44e9 2.44e9
write input_yout.raw i(vd)

* DRAIN NOISE CURRENT, the source resistor noiseless
alter vd acmag = 0
alter vtrim acmag = 1
noise v(sense) vtrim lin 1 2.44e9 2.44e9
write input_noise.raw onoise_spectrum

* STEPPED TONE, the ladder of the tone bench
tran 2p 283n 0 15p
write input_tone.raw v(emf) i(vd)
.endc
.end
