Kelvane-D gain step: code 3 to 0 at 1 us and back at 2.5 us with a tone window 1 us after each, then 3 to 1, 1 to 2 and 2 to 1
.include lnad_fixture.sp

* POWER-UP: supply in 100 ns, reference from 50 to 150 ns
vdd vdd_s 0 dc {vdd} pwl(0 0 100n {vdd})
iref 0 iref dc 390u pwl(0 0 50n 0 150n 390u)

* GAIN CODE, with 1 ns edges: 3, then 0 from t1, 3 from t2, 1 from t3, 2 from t4 and
* 1 from t5; G1 and G0 flip together at t4 and t5, so a skew passes through 3 or 0
.param t1=1u t2=2.5u t3=4u t4=4.4u t5=4.8u
.func edge(t, ts) {min(1, max(0, (t - ts)/1n))}
bg1 g1s 0 V = v(vdd_s) * (1 - edge(time, t1) + edge(time, t2) - edge(time, t3) + edge(time, t4) - edge(time, t5))
bg0 g0s 0 V = v(vdd_s) * (1 - edge(time, t1) + edge(time, t2) - edge(time, t4) + edge(time, t5))

* TONE WINDOWS: -30 dBm differential for 50 ns (122 cycles), 1 us after the first two
* steps; both start on a zero crossing
.param f0=2.44e9 amp={sqrt(8*100*1e-3) / 2 * pow(10, -30/20)}
.func window(t) {(t >= t1 + 1u && t < t1 + 1.05u) || (t >= t2 + 1u && t < t2 + 1.05u) ? 1 : 0}
bemfp emfp 0 V = window(time) * amp * sin(2*pi*f0*time)
bemfn emfn 0 V = -v(emfp)

* STEPS: up to 1 ns outside the tone windows (the figures of 500 ps and the sparse solver
* within 0.0001 of a dip and 0.0002 dB); 0.4 us after t5 and 10 ns past, so the last final
* window lies inside. KLU for time; this deck runs no .noise
.option trtol=1 reltol=1e-4 klu

.control
tran 5p 5.21u 0 1n
* M1'S CURRENT AND THE TANK-SIDE CASCODE CURRENT: the source and drain coils of both halves
let im1 = i(l.xdut.xsrcp.xls.l1) + i(l.xdut.xsrcn.xls.l1)
let itank = i(l.xdut.xdrainp.xld.l1) + i(l.xdut.xdrainn.xld.l1)
write step.raw im1 itank v(emfp) v(emfn) v(port3) v(port4)
.endc
.end
