* Kelvane model bench fixture: the source follower, its bias and its load
*
* The deck adds the drive source between node drive and the follower's input in.
.include ../ip/lna.sp

vdd vdd 0 {vdd}

* BIAS: the bias block from the bench reference
iref 0 iref 390u
rref iref 0 1Meg
xbi iref vb vc vbsf vdd 0 lna_bias

xbf in out vbsf vdd 0 lna_buffer

* LOAD: the mixer's 150 fF, the instrument's DC block and its 50 ohm port
cmix out 0 150f
cblk out port2 1n
rp2 port2 0 50 noisy=0
