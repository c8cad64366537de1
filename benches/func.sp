Kelvane whole circuit: power-up, idle current, then a -30 dBm tone at 2.44 GHz
.include lna_fixture.sp

* POWER-UP: supply in 100 ns, reference from 50 to 150 ns
vdd vdd_s 0 dc {vdd} pwl(0 0 100n {vdd})
iref 0 iref dc 390u pwl(0 0 50n 0 150n 390u)

* TONE: -30 dBm available from 820 ns (cycle 2001), once the gate's RC from VB
* has settled at the high poly and MIM corners; the gain is read from 830 to 845 ns
.param f0=2.44e9 ton={2001/f0}
bemf emf 0 V = (time >= ton ? 1 : 0) * sqrt(8*50*1e-3) * pow(10, -30/20) * sin(2*pi*f0*time)

* STEPS: up to 500 ps while idle (the same figures as at 100 ps); the tighter truncation
* tolerance holds the tone's steps near 14 ps, where S21 and the tone's gain agree
* within 0.01 dB. KLU: the sparse solver's figures in less time; this deck runs no .noise
.option trtol=1 reltol=1e-4 klu

.control
tran 5p 846n 0 500p
write func.raw v(emf) v(port2) i(vdd)
.endc
.end
