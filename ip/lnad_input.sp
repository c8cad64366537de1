.include lna_input_rows.sp
.include lnad_rows.sp
.include lnad_drivers.sp

* STEERING GROUP: one half's cascode units of a group, each a pair that shares M1's
* drain X; the tank device's gate is TG, the dump device's gate DG
.subckt lnad_steer_group1 X D TG DG VDD VSS
XT0 D TG X VSS lnad_m2_unit
XV0 VDD DG X VSS lnad_m2_unit
.ends lnad_steer_group1

.subckt lnad_steer_group2 X D TG DG VDD VSS
XT0 D TG X VSS lnad_m2_unit
XT1 D TG X VSS lnad_m2_unit
XV0 VDD DG X VSS lnad_m2_unit
XV1 VDD DG X VSS lnad_m2_unit
.ends lnad_steer_group2

.subckt lnad_steer_group4 X D TG DG VDD VSS
XT0 D TG X VSS lnad_m2_unit
XT1 D TG X VSS lnad_m2_unit
XT2 D TG X VSS lnad_m2_unit
XT3 D TG X VSS lnad_m2_unit
XV0 VDD DG X VSS lnad_m2_unit
XV1 VDD DG X VSS lnad_m2_unit
XV2 VDD DG X VSS lnad_m2_unit
XV3 VDD DG X VSS lnad_m2_unit
.ends lnad_steer_group4

* HALF: lna's input stage with its cascode cut into 8 steered unit pairs (4, 2, 1
* and 1 that always goes to the tank), so the on-width at X is 8 units in every
* setting and M1's V_DS and the match do not move
.subckt lnad_half RFIN VB VC SRC D TA DA TB DB TC DC VDD VSS

* DC BLOCK: lna's 4 pF
XCC0 G RFIN sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
XCC1 G RFIN sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
XCC2 G RFIN sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
XCC3 G RFIN sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3

* GATE BIAS: lna's 12 kohm
XRB VB G VSS sky130_fd_pr__res_high_po W=0.35 L=12

* M1: lna's 100 units of 3.5 um
XR0 X G SRC VSS lna_m1_row
XR1 X G SRC VSS lna_m1_row
XR2 X G SRC VSS lna_m1_row
XR3 X G SRC VSS lna_m1_row
XR4 X G SRC VSS lna_m1_row

* CEX: lna's 0.17 pF
XCEX G SRC sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2

* CASCODE: 8 pairs of 21 um units (168 um on, lna's M2 is 175 um)
XGA X D TA DA VDD VSS lnad_steer_group4
XGB X D TB DB VDD VSS lnad_steer_group2
XGC X D TC DC VDD VSS lnad_steer_group1
XGD X D VC VSS VDD VSS lnad_steer_group1
.ends lnad_half

.subckt lnad_input INP INN VB VC SRCP SRCN DP DN G0 G1 VDD VSS

* HALVES: every gate line is shared, so the halves' signal currents cancel on it
XHP INP VB VC SRCP DP TA DA TB DB TC DC VDD VSS lnad_half
XHN INN VB VC SRCN DN TA DA TB DB TC DC VDD VSS lnad_half

* GAIN CODE: group A to the tank at code 3, B at 2 and 3, C at 1 to 3
XNA1 NA G1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 ENAB G0 NA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 ENAB G1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 ENAB G0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA ENAB ENA VDD VSS lnad_inv
XIB G1 ENBB VDD VSS lnad_inv
XIB2 ENBB ENB VDD VSS lnad_inv
XNC1 ENCB G1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNC2 ENCB G0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPC1 NC G1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 ENCB G0 NC VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIC ENCB ENC VDD VSS lnad_inv

* CASCODE GATES: tank gate from the inverted enable, dump gate from the enable
XDTA ENAB TA VC VSS lnad_gate_driver
XDDA ENA DA VC VSS lnad_gate_driver
XDTB ENBB TB VC VSS lnad_gate_driver
XDDB ENB DB VC VSS lnad_gate_driver
XDTC ENCB TC VC VSS lnad_gate_driver
XDDC ENC DC VC VSS lnad_gate_driver

* GATE LINE BYPASS: 0.5 pF each. The differential signal cancels on the shared lines;
* the common mode's Rollett K needs none (6.7 at ff_cold without), but without them
* the lowest setting's IIP3 and P1dB at ss_cold lose 0.21 and 0.15 dB of their 0.6
* and 0.7 dB margins. Their charge now comes from VDD through VC's copies.
XCTA TA VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XCDA DA VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XCTB TB VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XCDB DB VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XCTC TC VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XCDC DC VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
.ends lnad_input
