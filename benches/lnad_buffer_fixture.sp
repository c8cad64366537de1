* Kelvane-D model bench fixture: the two followers, their bias and their loads
*
* The deck adds the drive sources between nodes drivep and driven and the followers'
* inputs inp and inn.
.include ../ip/lnad.sp

vdd vdd 0 {vdd}

* BIAS: the bias block from the bench reference
iref 0 iref 390u
rref iref 0 1Meg
xbi iref vb vc vbsf vdd 0 lnad_bias

xbf inp inn outp outn vbsf vdd 0 lnad_buffer

* LOADS: the mixer's 150 fF a side, the instrument's DC blocks and its 50 ohm ports
cmixp outp 0 150f
cblkp outp port3 1n
rp3 port3 0 50 noisy=0
cmixn outn 0 150f
cblkn outn port4 1n
rp4 port4 0 50 noisy=0
