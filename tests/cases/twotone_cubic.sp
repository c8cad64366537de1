* two tones, tone_dbm available each, into the ideal cubic amplifier of tone_cubic.sp
.param f1=2.44e9 f2=2.45e9 tone_dbm=-30 iip3_dbm=-5 gain=8
.param amplitude={sqrt(0.4*pwr(10, tone_dbm/10))}
.param alpha={16/(3*0.4*pwr(10, iip3_dbm/10))}
vtone1 emf between dc 0 sin(0 {amplitude} {f1})
vtone2 between 0 dc 0 sin(0 {amplitude} {f2})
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
tran 6.4p 101n 0 6.4p
write twotone.raw time v(emf) v(port2)
.endc
.end
