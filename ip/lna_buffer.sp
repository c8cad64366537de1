.subckt lna_buffer IN OUT VBSF VDD VSS

* GATE STOPPER: about 105 ohm with its contact heads; damps the follower's negative
* input resistance above 5 GHz. L = 0.6 um is the shortest body Magic reads as a
* resistor once the heads' 0.08 um terminal margins are taken off.
XRG IN G VSS sky130_fd_pr__res_high_po W=5.73 L=0.6

* M3 FOLLOWER: 200 um in two rows of 20 fingers, gm about 53 mS at 5.3 mA, so A_buf
* is about 0.6 into 50 ohm
XM3 VDD G OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=33.0 as=35.7 pd=213.2 ps=234.28

* M4 SINK: 80 fingers of 2 um / 0.5 um in two rows, 40 times M4R
XM4 OUT VBSF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=80 ad=26.94 as=26.94 pd=190.94 ps=190.94

* M4 REFERENCE: two fingers in the middle of M4's first row, fed by the pfet copy in
* lna_bias
XM4R VBSF VBSF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.66 as=0.66 pd=4.66 ps=4.66
.ends lna_buffer
