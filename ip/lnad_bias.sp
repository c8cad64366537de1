.include lna_bias.sp

.subckt lnad_bias IREF VB VC VBSF VDD VSS

* REPLICA, VC AND THE FIRST FOLLOWER REFERENCE: lna's bias; M1 of each half
* copies the six replica units 100/6 times
XB IREF VB VC VBSF VDD VSS lna_bias

* SECOND FOLLOWER REFERENCE: lna's pfet copy again, so VBSF carries both
* followers' reference current (two M4R diodes hang on it)
XMN6A P VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XMN6B P VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XMP10 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.795 pd=4.33 ps=5.3975
XMP11 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.795 pd=4.33 ps=5.3975
XMP12 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.795 pd=4.33 ps=5.3975
XMP13 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.795 pd=4.33 ps=5.3975
XMP30 VBSF P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 nf=1 ad=0.62 as=0.8725 pd=4.08 ps=6.09
XMP31 VBSF P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 nf=1 ad=0.62 as=0.8725 pd=4.08 ps=6.09
XMP32 VBSF P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 nf=1 ad=0.62 as=0.8725 pd=4.08 ps=6.09
.ends lnad_bias
