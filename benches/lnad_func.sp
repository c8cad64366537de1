Kelvane-D whole circuit: power-up, idle current in the highest and the lowest setting, a tone
.include lnad_fixture.sp

* POWER-UP: supply in 100 ns, reference from 50 to 150 ns
vdd vdd_s 0 dc {vdd} pwl(0 0 100n {vdd})
iref 0 iref dc 390u pwl(0 0 50n 0 150n 390u)

* GAIN CODE: 3 from power-up, 0 from 890 ns, with 1 ns edges
.param tlow=890n
bg0 g0s 0 V = v(vdd_s) * min(1, max(0, (tlow + 1n - time)/1n))
bg1 g1s 0 V = v(vdd_s) * min(1, max(0, (tlow + 1n - time)/1n))

* TONE: -30 dBm differential from cycle 2001 (820 ns) to cycle 2062 (845 ns), in
* the highest setting once the gate's RC from VB has settled
.param f0=2.44e9 ton={2001/f0} toff={2062/f0}
bemfp emfp 0 V = (time >= ton && time < toff ? 1 : 0) * sqrt(8*100*1e-3) / 2 * pow(10, -30/20) * sin(2*pi*f0*time)
bemfn emfn 0 V = -v(emfp)

* STEPS: up to 500 ps while idle (the same figures as at 100 ps, in two thirds of the
* time), about 14 ps through the tone. KLU: the sparse solver's figures in less time;
* this deck runs no .noise
.option trtol=1 reltol=1e-4 klu

.control
tran 5p 1.49u 0 500p
write func.raw v(emfp) v(emfn) v(port3) v(port4) i(vdd)
.endc
.end
