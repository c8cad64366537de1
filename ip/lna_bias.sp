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
XM2R IREF VC Y VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10.5 nf=3 ad=2.21 as=2.21 pd=15.26 ps=15.26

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
XMP1 P P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.64 as=3.18 pd=17.32 ps=21.59
XMP2 VC P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.32 as=1.86 pd=8.66 ps=12.93
XMP3 VBSF P VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=15 nf=4 ad=2.48 as=3.49 pd=16.32 ps=24.36

* VC DIODE: long and narrow so that VC sits about 0.39 V above M2's V_GS at tt,
* which leaves M1 0.25 V of V_DS at ss_cold
XMC VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.39 as=0.39 pd=3.2 ps=3.2

* BYPASS
XCB0 VB VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCB1 VC VSS sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XCB2 VBSF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
.ends lna_bias
