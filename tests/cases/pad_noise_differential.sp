* a 6 dB matched T pad on each side of a 100 ohm differential line, noiseless
* source and load resistors; the noise is referred to vemfp, the AC run drives a
* 1 V differential EMF
.param loss_db=6
.param ratio={pwr(10, loss_db/20)}
.temp 16.85
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180
rsourcep emfp port1 50 noisy=0
rsourcen emfn port2 50 noisy=0
rseries1p port1 middlep {50*(ratio - 1)/(ratio + 1)}
rshuntp middlep 0 {100*ratio/(ratio*ratio - 1)}
rseries2p middlep port3 {50*(ratio - 1)/(ratio + 1)}
rseries1n port2 middlen {50*(ratio - 1)/(ratio + 1)}
rshuntn middlen 0 {100*ratio/(ratio*ratio - 1)}
rseries2n middlen port4 {50*(ratio - 1)/(ratio + 1)}
rloadp port3 0 50 noisy=0
rloadn port4 0 50 noisy=0
.control
set num_threads=1
noise v(port3,port4) vemfp lin 1 2.44e9 2.44e9
write noise.raw
ac lin 1 2.44e9 2.44e9
let vd = v(port3) - v(port4)
write noise_ac.raw frequency vd
.endc
.end
