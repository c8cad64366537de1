* 50 ohm divider with a shunt capacitor, written in every raw layout the reader takes
vdd vdd 0 dc 1.8
rbias vdd 0 180
vemf emf 0 dc 0 ac 1 sin(0 0.1 1e9)
rsource emf port1 50
cshunt port1 0 1p
rload port1 port2 0.001
rport port2 0 50
.control
set num_threads=1
ac lin 5 1e9 2e9
write rc_binary.raw frequency v(port1) v(port2)
set filetype=ascii
write rc_ascii.raw frequency v(port1) v(port2)
tran 10p 2n
write rc_tran_ascii.raw time v(emf) i(vdd)
set filetype=binary
write rc_tran_binary.raw time v(emf) i(vdd)
set appendwrite
op
write rc_multi.raw v(port1) i(vdd)
ac lin 3 1e9 2e9
write rc_multi.raw frequency v(port2)
set filetype=ascii
tran 10p 1n
write rc_multi.raw time v(emf)
.endc
.end
