* ideal two-port of known S-matrix, measured as the sp bench measures
* each port is a matched 50 ohm Thevenin source of twice its outgoing wave b,
* and the incident wave is a = V - Vs/2; S21 has one pole at fc
.param s11=0.2 s12=0.1 s21=-3 s22=0.3 fc=2.44e9
vemf1 emf1 0 dc 0 ac 1
vemf2 emf2 0 dc 0 ac 0
rsource1 emf1 port1 50
rsource2 emf2 port2 50
rinner1 inner1 port1 50
rinner2 inner2 port2 50
bwave1 wave1 0 v = v(port1) - v(inner1)/2
bwave2 wave2 0 v = v(port2) - v(inner2)/2
rpole wave1 pole1 1k
cpole pole1 0 {1/(2*3.141592653589793*1k*fc)}
bout1 inner1 0 v = 2*(s11*v(wave1) + s12*v(wave2))
bout2 inner2 0 v = 2*(s21*v(pole1) + s22*v(wave2))
.control
set num_threads=1
ac lin 11 2.4e9 2.4835e9
write sp_band_p1.raw frequency v(port1) v(port2)
ac dec 10 10e6 10e9
set filetype=ascii
write sp_wide_p1.raw frequency v(port1) v(port2)
set filetype=binary
alter vemf1 acmag = 0
alter vemf2 acmag = 1
ac lin 11 2.4e9 2.4835e9
write sp_band_p2.raw frequency v(port1) v(port2)
ac dec 10 10e6 10e9
set filetype=ascii
write sp_wide_p2.raw frequency v(port1) v(port2)
.endc
.end
