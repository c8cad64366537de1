Kelvane two tones at 2.440 and 2.450 GHz, -30 dBm each, after the bank trim
.include lna_fixture.sp

vdd vdd_s 0 {vdd}
iref 0 iref 390u

* EMF: two tones of -30 dBm available each; 50 ns to settle, then one period
* of the 10 MHz difference
.param f1=2.440e9 f2=2.450e9 amp={sqrt(8*50*1e-3)*pow(10, -30/20)}
bemf emf 0 V = amp*sin(2*pi*f1*time) + amp*sin(2*pi*f2*time)

* KLU: the sparse solver's figures in less time; this deck runs no .noise
.option reltol=1e-5 klu
.control
tran 2p 150n 0 5p
write twotone.raw v(emf) v(port2)
.endc
.end
