* supply of 10 mA with a 4 mA burst over 2-3 ns and 6 mA more from 5 ns (the high
* gain code), and an ideal differential amplifier of transducer gain 20 log10(gain/2)
* from the 100 ohm EMF into the 100 ohm port pair; a common-mode tone rides on both
* sides of the EMF and comes out on both sides of the output
.param f0=2.44e9 gain=8 common=0.05
vdd vdd 0 dc 1.8
rbias vdd 0 180
iburst vdd 0 pwl(0 0 2n 0 2.01n 4m 3n 4m 3.01n 0)
istep vdd 0 pwl(0 0 5n 0 5.01n 6m)
vemfp emfp tonep dc 0 sin(0 10m {f0})
vemfn emfn tonen dc 0 sin(0 -10m {f0})
vcommonp tonep 0 dc 0 sin(0 {common} {f0} 0 0 60)
vcommonn tonen 0 dc 0 sin(0 {common} {f0} 0 0 60)
rsourcep emfp port1 50
rsourcen emfn port2 50
rinputp port1 0 50
rinputn port2 0 50
bamplifierp innerp 0 v = gain/2*(v(port1) - v(port2)) + 2*(v(port1) + v(port2))
bamplifiern innern 0 v = -gain/2*(v(port1) - v(port2)) + 2*(v(port1) + v(port2))
routputp innerp port3 50
routputn innern port4 50
rloadp port3 0 50
rloadn port4 0 50
.control
set num_threads=1
tran 6.4p 10n 0 6.4p
write func.raw time v(emfp) v(emfn) v(port3) v(port4) i(vdd)
.endc
.end
