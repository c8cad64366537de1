Kelvane noise figure at 2.44 GHz, after the bank trim
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u
vemf emf 0 0

.control
noise v(port2) vtrim lin 1 2.44e9 2.44e9
write noise.raw all
ac lin 1 2.44e9 2.44e9
write noise_ac.raw v(port2)

* SWEEP FOR THE DATASHEET PLOT
* A swept noise run adds an integrated-noise plot after its spectrum and leaves that
* one current, so the spectrum is the plot before it.
noise v(port2) vtrim lin 51 2.0e9 3.0e9
setplot previous
write noise_sweep.raw all
ac lin 51 2.0e9 3.0e9
write noise_sweep_ac.raw v(port2)
.endc
.end
