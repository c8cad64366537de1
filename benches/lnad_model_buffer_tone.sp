Kelvane-D model block: the followers' stepped tone over the tank amplitudes of one gain setting
.include lnad_buffer_fixture.sp

* DRIVE: the ladder's steps at 2.44 GHz, each with the differential amplitude the
* tank reaches there in the setting; the model bench writes the envelope env as a PWL
vinp inp drivep dc 0
bdrivep drivep 0 V = {vdd} + 0.5*v(env)*sin(2*pi*2.44e9*time)
vinn inn driven dc 0
bdriven driven 0 V = {vdd} - 0.5*v(env)*sin(2*pi*2.44e9*time)

* KLU: the sparse solver's figures in less time; this deck runs no .noise
.option reltol=1e-4 klu
.control
tran 2p 300n 0 10p
write buffer_tone.raw v(inp) v(inn) v(port3) v(port4)
.endc
.end
