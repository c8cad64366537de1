Kelvane-D model block: the two followers from an ideal differential drive at the tank into 150 fF and 50 ohm a side
.include lnad_buffer_fixture.sp

* DRIVE: 1 V differential about the tank's DC level
vinp inp drivep dc 0 ac 0.5
vdrivep drivep 0 dc {vdd}
vinn inn driven dc 0 ac 0.5 180
vdriven driven 0 dc {vdd}

.control
* A_buf and the input admittance
ac lin 1 2.44e9 2.44e9
write buffer_ac.raw v(port3) v(port4) i(vinp) i(vinn)

* OUTPUT NOISE, the drive an AC ground
noise v(port3,port4) vinp lin 1 2.44e9 2.44e9
write buffer_noise.raw onoise_spectrum
.endc
.end
