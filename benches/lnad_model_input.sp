Kelvane-D model block: the input pair with its coils from the 100 ohm differential source, drains held at VDD
.include ../ip/lnad.sp

vdd vdd 0 {vdd}

* BIAS: the bias block from the bench reference
iref 0 iref 390u
rref iref 0 1Meg
xbi iref vb vc vbsf vdd 0 lnad_bias

* GAIN CODE: static levels on G1 and G0 through 1 kohm, as the fixture's
eg0 g0s 0 vdd 0 1
rg0 g0s g0 1k
eg1 g1s 0 vdd 0 1
rg1 g1s g1 1k

* SOURCE: vtp and vtn carry the AC drive (1 V differential), emfp and emfn the
* stepped tone; the source resistors are noiseless, so the noise run reads the pair's own
vtp portp_s emfp dc 0 ac 0.5
rp1 portp_s port1 50 noisy=0
vtn portn_s emfn dc 0 ac 0.5 180
rp2 portn_s port2 50 noisy=0
.param pstart=-36
.include lnad_ladder.sp

xgp port1 rfinp lna_gate
xgn port2 rfinn lna_gate
xin rfinp rfinn vb vc srcp srcn dp dn g0 g1 vdd 0 lnad_input
xsp srcp 0 lnad_source
xsn srcn 0 lnad_source

* DRAINS: held at the tank's DC level; the pair draws -i(vdp) and -i(vdn), and v(sense)
* is half their difference, the current it draws through a tank across DP and DN
vdp dp 0 dc {vdd} ac 0
vdn dn 0 dc {vdd} ac 0
hsense sense 0 poly(2) vdp vdn 0 0.5 -0.5

.option reltol=1e-4
.control
op
let id_ma = -1e3*(i(vdp) + i(vdn))
echo id_ma = $&id_ma
setplot const

* EACH SETTING, 3 to 0: Gm, the output admittance and the drain noise current
let g = 3
while g >= 0
  let g1 = floor(g/2)
  let g0 = g - 2*g1
  alter eg0 gain = $&g0
  alter eg1 gain = $&g1
  set gs = "$&g"
  ac lin 1 2.44e9 2.44e9
  write input_gm_g{$gs}.raw i(vdp) i(vdn)
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter vdp acmag = 0.5
  alter vdn acmag = 0.5
  alter vdn acphase = 180
  ac lin 1 2.44e9 2.44e9
  write input_yout_g{$gs}.raw i(vdp) i(vdn)
  alter vdp acmag = 0
  alter vdn acmag = 0
  alter vtp acmag = 0.5
  alter vtn acmag = 0.5
  noise v(sense) vtp lin 1 2.44e9 2.44e9
  write input_noise_g{$gs}.raw onoise_spectrum
  setplot const
  let g = g - 1
end

* STEPPED TONE in the highest setting, on the bench's ladder
alter eg0 gain = 1
alter eg1 gain = 1
tran 2p 300n 0 10p
write input_tone.raw v(emfp) v(emfn) i(vdp) i(vdn)
.endc
.end
