* supply of 10 mA with a 5 mA burst over 2-3 ns, and an ideal amplifier of
* transducer gain 20 log10(gain/2) from the EMF into the 50 ohm port
.param f0=2.44e9 gain=8
vdd vdd 0 dc 1.8
rbias vdd 0 180
iburst vdd 0 pwl(0 0 2n 0 2.01n 5m 3n 5m 3.01n 0)
vemf emf 0 dc 0 sin(0 10m {f0})
rsource emf port1 50
rinput port1 0 50
eamplifier inner 0 port1 0 {gain}
routput inner port2 50
rload port2 0 50
.control
set num_threads=1
tran 6.4p 10n 0 6.4p
write func.raw time v(emf) v(port2) i(vdd)
.endc
.end
