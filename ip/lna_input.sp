.include lna_input_rows.sp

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
