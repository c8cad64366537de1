Kelvane model block: the source follower from an ideal drive at TANK into 150 fF and the 50 ohm port
.include buffer_fixture.sp

* DRIVE: at the tank's DC level
vin in drive dc 0 ac 1
vdrive drive 0 dc {vdd}

.control
* A_buf, the input admittance and the current drawn from VDD, the follower's drain's
ac lin 1 2.44e9 2.44e9
write buffer_ac.raw v(port2) i(vin) i(vdd)

* OUTPUT NOISE, the drive an AC ground
noise v(port2) vin lin 1 2.44e9 2.44e9
write buffer_noise.raw onoise_spectrum
.endc
.end
