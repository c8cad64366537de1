Kelvane-D noise figure at 2.44 GHz in the highest gain setting, after the bank trim
.include lnad_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u

* GAIN CODE 3
eg0 g0s 0 vdd_s 0 1
eg1 g1s 0 vdd_s 0 1
vemfp emfp 0 0
vemfn emfn 0 0

* The noise is referred to vtp; the AC run drives a 1 V differential EMF (vtp and
* vtn at 0.5 V in antiphase), whose 100 ohm source noise the post adds at 290 K.
.control
noise v(port3,port4) vtp lin 1 2.44e9 2.44e9
write noise.raw all
ac lin 1 2.44e9 2.44e9
let vd = v(port3) - v(port4)
write noise_ac.raw vd

* SWEEP FOR THE DATASHEET PLOT
* A swept noise run adds an integrated-noise plot after its spectrum and leaves that
* one current, so the spectrum is the plot before it; the AC sweep's output is vd again.
noise v(port3,port4) vtp lin 51 2.0e9 3.0e9
setplot previous
write noise_sweep.raw all
ac lin 51 2.0e9 3.0e9
let vd = v(port3) - v(port4)
write noise_sweep_ac.raw vd
.endc
.end
