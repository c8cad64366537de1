* EMF PAIR: antiphase, pstart dBm of differential power available from the 100 ohm
* source at first, rising 1 dB every 20 cycles from cycle 49 (20.08 ns); each step
* starts at a zero crossing
* The highest setting's deck steps at 15 ps at most (27 points a cycle), in about half the
* time of 10 ps and within 0.06 dB. The lower settings' outputs are 6 to 18 dB smaller: at
* 15 ps the lowest setting's fit lost every linear step at ss_cold, so the lower settings'
* decks and the model's blocks stay at 10 ps
.param f0=2.44e9 ncyc=20 t0={49/f0}
bemfp emfp 0 V = (time >= t0 ? 1 : 0) * sqrt(8*100*1e-3) / 2 * pow(10, (pstart + floor((time - t0)*f0/ncyc))/20) * sin(2*pi*f0*time)
bemfn emfn 0 V = -v(emfp)
