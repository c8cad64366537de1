* EMF: -40 dBm available, rising 1 dB every 20 cycles from cycle 49 (20.08 ns);
* each step starts at a zero crossing
* Each deck that includes it steps at 15 ps at most (27 points a cycle): against 10 ps the
* intercepts and compression points moved by at most 0.04 dB at tt, in 0.72 of the time
.param f0=2.44e9 ncyc=20 t0={49/f0} pstart=-40
bemf emf 0 V = (time >= t0 ? 1 : 0) * sqrt(8*50*1e-3) * pow(10, (pstart + floor((time - t0)*f0/ncyc))/20) * sin(2*pi*f0*time)
