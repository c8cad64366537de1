* Source-follower output buffer

.subckt lna_buffer IN OUT VBSF VDD VSS

* GATE STOPPER: 90 ohm with its contact heads; damps the follower's negative
* input resistance above 5 GHz
XRG IN G VSS sky130_fd_pr__res_high_po W=5.73 L=0.3

* M3 FOLLOWER: 200 um, gm about 53 mS at 5.3 mA, so A_buf is about 0.6 into 50 ohm
XM3 VDD G OUT VSS sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=28 as=29.4 pd=51.2 ps=53.8

* M4 SINK: 80 fingers of 2 um / 0.5 um, 40 times the reference in lna_bias
XM4 OUT VBSF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=160 nf=80 ad=23.2 as=23.5 pd=45 ps=46
.ends lna_buffer
