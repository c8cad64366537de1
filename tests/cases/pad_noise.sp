* matched resistive T pad of loss loss_db between a noiseless source and load
.param loss_db=6
.param ratio={pwr(10, loss_db/20)}
.temp 27
vemf emf 0 dc 0 ac 1
rsource emf port1 50 noisy=0
rseries1 port1 middle {50*(ratio - 1)/(ratio + 1)}
rshunt middle 0 {100*ratio/(ratio*ratio - 1)}
rseries2 middle port2 {50*(ratio - 1)/(ratio + 1)}
rload port2 0 50 noisy=0
.control
set num_threads=1
noise v(port2) vemf lin 1 2.44e9 2.44e9
write noise.raw
ac lin 1 2.44e9 2.44e9
write noise_ac.raw frequency v(port2)
.endc
.end
