* INPUT DEVICE ROW: 20 unit fingers of 3.5 um sharing 0.33 um strips, a dummy
* at each end on the row's source
.subckt lna_m1_row D G S VSS
XU0 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU1 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU2 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU3 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU4 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU5 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU6 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU7 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU8 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU9 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU10 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU11 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU12 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU13 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU14 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU15 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU16 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU17 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU18 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XU19 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.58 as=0.58 pd=3.83 ps=3.83
XD0 S S S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.05 as=0.58 pd=7.6 ps=3.83
XD1 S S S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=1.05 as=0.58 pd=7.6 ps=3.83
.ends lna_m1_row

* M2 ROW: 25 fingers of 3.5 um; one device a finger, as the extraction gives them
.subckt lna_m2_row D G S VSS
XF0 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF1 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF2 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF3 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF4 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF5 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF6 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF7 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF8 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF9 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF10 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF11 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF12 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF13 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF14 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF15 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF16 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF17 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF18 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF19 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF20 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF21 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF22 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF23 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
XF24 D G S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=1 ad=0.5964 as=0.5964 pd=3.9808 ps=3.9808
.ends lna_m2_row
.subckt lna_input RFIN VB VC SRC D VDD VSS

* DC BLOCK: 4 pF, seven times Cgs, so the match barely depends on it; the bottom
* plates sit on RFIN, which keeps their substrate capacitance off the gate
XCC0 G RFIN sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
XCC1 G RFIN sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
XCC2 G RFIN sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
XCC3 G RFIN sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3

* GATE BIAS: about 12 kohm, so its noise share stays within the 0.1-0.2 dB budgeted
XRB VB G VSS sky130_fd_pr__res_high_po W=0.35 L=12

* M1: 100 x 3.5 um = 350 um, the power-constrained noise optimum 1/(3 w L Cox Rs),
* as separate units so that each draws its own mismatch like the replica's
XR0 X G SRC VSS lna_m1_row
XR1 X G SRC VSS lna_m1_row
XR2 X G SRC VSS lna_m1_row
XR3 X G SRC VSS lna_m1_row
XR4 X G SRC VSS lna_m1_row

* CEX: 0.17 pF gate to source, a third of Cgs. It lowers wT and with it the matched
* Gm (45 mS), so that M1's drain current swing stays inside its 6.4 mA bias up to
* the intercept while W and the 50 ohm match are kept.
XCEX G SRC sky130_fd_pr__cap_mim_m3_1 W=9.2 L=9.2

* M2 CASCODE: half of M1 (two rows of 25 fingers of 3.5 um), gate at VC from the
* replica stack
XM2A D VC X VSS lna_m2_row
XM2B D VC X VSS lna_m2_row
.ends lna_input
