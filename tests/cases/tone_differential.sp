* stepped 2.44 GHz tone into an ideal differential cubic amplifier of known intercept
* the differential EMF emfp - emfn rises 1 dB every ncycles cycles from -45 dBm
* available into 100 ohm after t0, split evenly over two 50 ohm sides; both sides also
* carry a common-mode tone that the amplifier passes on as common mode
* vd = v(port1) - v(port2) = emf/2 and port3 - port4 = gain/2 (vd - alpha vd^3), so in EMF
* terms a1 = gain/4 and a3/a1 = -alpha/4, giving A_iip3^2 = 16 / (3 alpha)
.param f0=2.44e9 t0=1n ncycles=8 steps=36 start_dbm=-45 iip3_dbm=-5 gain=8 common=0.05
.param start={sqrt(0.8*pwr(10, start_dbm/10))}
.param alpha={16/(3*0.8*pwr(10, iip3_dbm/10))}
bemfp emfp 0 v = common*sin(2*3.141592653589793*f0*time + 1)
+ + 0.5*start*pwr(10, min(max(floor((time - t0)*f0/ncycles), 0), steps - 1)/20)
+ * sin(2*3.141592653589793*f0*time)
bemfn emfn 0 v = common*sin(2*3.141592653589793*f0*time + 1)
+ - 0.5*start*pwr(10, min(max(floor((time - t0)*f0/ncycles), 0), steps - 1)/20)
+ * sin(2*3.141592653589793*f0*time)
rsourcep emfp port1 50
rsourcen emfn port2 50
rinputp port1 0 50
rinputn port2 0 50
* x^y in a B source is |x|^y, so the cube is written as a product
bdifference vd 0 v = v(port1) - v(port2)
bcommon vc 0 v = (v(port1) + v(port2))/2
bamplifierp innerp 0 v = gain/2*(v(vd) - alpha*v(vd)*v(vd)*v(vd)) + 2*v(vc)
bamplifiern innern 0 v = -gain/2*(v(vd) - alpha*v(vd)*v(vd)*v(vd)) + 2*v(vc)
routputp innerp port3 50
routputn innern port4 50
rloadp port3 0 50
rloadn port4 0 50
* the default reltol of 1e-3 leaves 1e-5 V on the output, a tenth of the IM3 tone
.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1
tran 6.4p 120n 0 6.4p
write tone.raw time v(emfp) v(emfn) v(port3) v(port4)
.endc
.end
