.include lna_input.sp
.include lna_bias.sp
.include lna_tank.sp
.include lna_buffer.sp

.subckt lna_core RFIN SRC TANK RF_OUT IREF B0 B1 T0 T1 T2 T3 T4 VDD VSS
XIN RFIN VB VC SRC TANK T0 T1 T2 T3 T4 VDD VSS lna_input
XBI IREF VB VC VBSF VDD VSS lna_bias
XTK TANK B0 B1 VDD VSS lna_tank
XBF TANK RF_OUT VBSF VDD VSS lna_buffer
.ends lna_core
