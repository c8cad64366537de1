.include lnad_input.sp
.include lnad_bias.sp
.include lnad_tank.sp
.include lnad_buffer.sp

.subckt lnad_core RFINP RFINN SRCP SRCN TANKP TANKN RF_OUTP RF_OUTN IREF B0 B1 G0 G1 VDD VSS
XIN RFINP RFINN VB VC SRCP SRCN TANKP TANKN G0 G1 VDD VSS lnad_input
XBI IREF VB VC VBSF VDD VSS lnad_bias
XTK TANKP TANKN B0 B1 VDD VSS lnad_tank
XBF TANKP TANKN RF_OUTP RF_OUTN VBSF VDD VSS lnad_buffer
.ends lnad_core
