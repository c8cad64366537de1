* stepped 2.44 GHz tone into an ideal cubic amplifier of known intercept
* the EMF rises 1 dB every ncycles cycles from -45 dBm available after t0;
* port1 = emf/2, port2 = gain/2 (v(port1) - alpha v(port1)^3), so in EMF terms
* a1 = gain/4 and a3/a1 = -alpha/4, giving A_iip3^2 = 16 / (3 alpha)
.param f0=2.44e9 t0=1n ncycles=8 steps=36 start_dbm=-45 iip3_dbm=-5 gain=8
.param start={sqrt(0.4*pwr(10, start_dbm/10))}
.param alpha={16/(3*0.4*pwr(10, iip3_dbm/10))}
bemf emf 0 v = start*pwr(10, min(max(floor((time - t0)*f0/ncycles), 0), steps - 1)/20)
+ * sin(2*3.141592653589793*f0*time)
rsource emf port1 50
rinput port1 0 50
* x^y in a B source is |x|^y, so the cube is written as a product
bamplifier inner 0 v = gain*(v(port1) - alpha*v(port1)*v(port1)*v(port1))
routput inner port2 50
rload port2 0 50
* the default reltol of 1e-3 leaves 1e-5 V on port2, a tenth of the IM3 tone
.options reltol=1e-6 vntol=1e-9
.control
set num_threads=1
tran 6.4p 120n 0 6.4p
write tone.raw time v(emf) v(port2)
.endc
.end
