.subckt lna_bias IREF VB VC VBSF VDD VSS

* M1 REPLICA: six units of the input device on M1's finger grid beside its first
* row, a dummy at each end on the replica's source
XM1R0 Y IREF YS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XM1R1 Y IREF YS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XM1R2 Y IREF YS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XM1R3 Y IREF YS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XM1R4 Y IREF YS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XM1R5 Y IREF YS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XDM0 YS YS YS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.05 as=0.58 pd=7.6 ps=3.83
XDM1 YS YS YS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.05 as=0.58 pd=7.6 ps=3.83

* REPLICA SOURCE: M1's source path (coil and route, 1.05 ohm) scaled by 100/6 is
* 17.5 ohm; 8.4 ohm of it is left in, since M2's DIBL at 1.4 V of V_DS raises M1's
* V_DS about 40 mV above the replica's. I(M1)/(100/6 IREF) is then centred on 1.
XRS YS VSS sky130_fd_pr__res_generic_po W=2 L=0.35

* M2 REPLICA: 6/100 of M2, gate at VC like M2, so that M1 and its replica sit at
* nearly the same V_DS
XM2R0 IREF VC Y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.7367 as=0.7367 pd=5.0867 ps=5.0867
XM2R1 IREF VC Y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.7367 as=0.7367 pd=5.0867 ps=5.0867
XM2R2 IREF VC Y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.7367 as=0.7367 pd=5.0867 ps=5.0867

* VB FILTER: 2 kohm into the 0.8 pF bypass, a 100 MHz pole that keeps the
* reference's and the replica's noise off M1's gate
XRF IREF VB VSS sky130_fd_pr__res_high_po W=0.35 L=1.2

* PFET COPY: two M1 units sink about I(M1)/50 from the pfet diode; two separate
* units halve the copy's mismatch, which the follower's current inherits. The
* copy is not cascoded from VC, since VC itself comes from it and the loop would
* then have a stable zero-current state.
XMN6A P VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XMN6B P VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XDM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.05 as=0.58 pd=7.6 ps=3.83
XDM3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.05 as=0.58 pd=7.6 ps=3.83
XMP10 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.795 pd=4.33 ps=5.3975
XMP11 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.795 pd=4.33 ps=5.3975
XMP12 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.795 pd=4.33 ps=5.3975
XMP13 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.795 pd=4.33 ps=5.3975
XMP20 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP21 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=0.66 as=0.93 pd=4.33 ps=6.465
XMP30 VBSF P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 nf=1 ad=0.62 as=0.8725 pd=4.08 ps=6.09
XMP31 VBSF P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 nf=1 ad=0.62 as=0.8725 pd=4.08 ps=6.09
XMP32 VBSF P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 nf=1 ad=0.62 as=0.8725 pd=4.08 ps=6.09
XMP33 VBSF P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3.75 nf=1 ad=0.62 as=0.8725 pd=4.08 ps=6.09

* VC DIODE: long and narrow so that VC sits about 0.39 V above M2's V_GS at tt,
* which leaves M1 0.25 V of V_DS at ss_cold
XMC VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2

* BYPASS
XCB0 VB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCB1 VC VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XCB2 VBSF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends lna_bias
