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

* VC, LOW IMPEDANCE (DL-1): lna's VC branch seven times more on the same node, so
* the gate lines charge from VDD through 8 x 64 uA of copies (0.75 kohm at VC against
* 5.9 kohm) and not from VC's 3.2 pF; lna_bias's M2R gate shares the node, so M1 and
* its replica keep one V_DS. Pfets L = 0.5, W = 4: lna's copy unit (XMP20), two a
* diode, gates on this block's P, the same I(M1)/50 reference. Diodes L = 1, W = 1.3:
* lna's VC diode (XMC), so the unit ratio and VC do not move. Seven: 0.46 mA at tt
* holds VC within 0.13 V through a 3-to-0 change (0.29 V with lna's branch alone).
XMP40 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP41 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMC1 VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2
XMP42 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP43 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMC2 VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2
XMP44 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP45 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMC3 VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2
XMP46 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP47 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMC4 VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2
XMP48 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP49 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMC5 VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2
XMP50 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP51 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMC6 VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2
XMP52 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP53 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMC7 VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2
.ends lnad_bias
