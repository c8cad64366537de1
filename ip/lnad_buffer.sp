.include lna_buffer.sp

* FOLLOWER SIDE: lna's follower behind a gate stopper of about 105 ohm with its contact
* heads, res_high_po; it damps the follower's negative input resistance above 5 GHz.
* L = 0.6 um is the shortest body Magic reads as a resistor once the heads' 0.08 um
* terminal margins are taken off. Kelvane-D keeps the stopper it was signed off with:
* lna's 10 ohm n+ poly stopper raised lna's gain 0.3 to 0.5 dB before its gain code,
* and Kelvane-D has no gain trim to take such a rise back from its 14 dB ceiling.
.subckt lnad_follower_side IN OUT VBSF VDD VSS
XRG IN G VSS sky130_fd_pr__res_high_po W=5.73 L=0.6
XF G OUT VBSF VDD VSS lna_follower
.ends lnad_follower_side

.subckt lnad_buffer INP INN OUTP OUTN VBSF VDD VSS
* FOLLOWERS: one a side, each with its own M4R on the shared VBSF
XBP INP OUTP VBSF VDD VSS lnad_follower_side
XBN INN OUTN VBSF VDD VSS lnad_follower_side
.ends lnad_buffer
