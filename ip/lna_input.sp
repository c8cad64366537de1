.include lna_input_rows.sp
.include lna_steer_rows.sp
.include lnad_drivers.sp

.subckt lna_input RFIN VB VC SRC D T0 T1 T2 T3 T4 VDD VSS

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

* M2 CASCODE AND GAIN TRIM: M2's 50 fingers of 3.5 um as 50 units on X, 19 fixed to
* the tank and binary groups of 16, 8, 4, 2 and 1 (bits T4..T0), each unit a pair: a
* finger to the tank and one to VDD. Code k moves k units to VDD, S21 by
* 20 log((50-k)/50), 0 to -8.4 dB in 31 steps, monotonic by construction. The on-width
* at X stays 50 fingers, so M1's V_DS and the match do not move, and the unit stays the
* replica's 3.5 um finger, in the replica's width bin of the model.
XM2F D VC X VSS lna_m2_fixed
XS4 X D TG4 DG4 VDD VSS lna_steer16
XS3 X D TG3 DG3 VDD VSS lna_steer8
XS2 X D TG2 DG2 VDD VSS lna_steer4
XS1 X D TG1 DG1 VDD VSS lna_steer2
XS0 X D TG0 DG0 VDD VSS lna_steer1

* TRIM DRIVERS: lnad's, supplied from VC. Bit n high turns its tank line to VSS and
* its dump line to VC; the inverter gives the dump line's input. The code is static.
XI0 T0 TB0 VDD VSS lnad_inv
XI1 T1 TB1 VDD VSS lnad_inv
XI2 T2 TB2 VDD VSS lnad_inv
XI3 T3 TB3 VDD VSS lnad_inv
XI4 T4 TB4 VDD VSS lnad_inv
XDT0 T0 TG0 VC VSS lnad_gate_driver
XDT1 T1 TG1 VC VSS lnad_gate_driver
XDT2 T2 TG2 VC VSS lnad_gate_driver
XDT3 T3 TG3 VC VSS lnad_gate_driver
XDT4 T4 TG4 VC VSS lnad_gate_driver
XDD0 TB0 DG0 VC VSS lnad_gate_driver
XDD1 TB1 DG1 VC VSS lnad_gate_driver
XDD2 TB2 DG2 VC VSS lnad_gate_driver
XDD3 TB3 DG3 VC VSS lnad_gate_driver
XDD4 TB4 DG4 VC VSS lnad_gate_driver

* GATE LINE BYPASS: every line is a cascode gate and must be an AC ground. Each MIM is
* about 62 fF a unit, 17 times the unit's gate capacitance (3.6 fF); a dump line left
* on its driver alone follows X at about 0.7 of its swing and the deepest code then
* reaches under 3 dB instead of 8.4 dB.
XCT4 TG4 VSS sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
XCD4 DG4 VSS sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3
XCT3 TG3 VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XCD3 DG3 VSS sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XCT2 TG2 VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCD2 DG2 VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11
XCT1 TG1 VSS sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XCD1 DG1 VSS sky130_fd_pr__cap_mim_m3_1 W=7.7 L=7.7
XCT0 TG0 VSS sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4
XCD0 DG0 VSS sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4
.ends lna_input
