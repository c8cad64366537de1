Kelvane model block: the source follower's stepped tone over the tank amplitudes of the ladder
.include buffer_fixture.sp

* DRIVE: the tone bench's steps at 2.44 GHz, each with the amplitude the tank
* reaches there; the model bench writes the envelope env as a PWL
vin in drive dc 0
bdrive drive 0 V = {vdd} + v(env)*sin(2*pi*2.44e9*time)

* KLU: the sparse solver's figures in less time; this deck runs no .noise
.option reltol=1e-4 klu
.control
tran 2p 283n 0 15p
write buffer_tone.raw v(in) v(port2) i(vin)
.endc
.end
