.include lna_buffer.sp

.subckt lnad_buffer INP INN OUTP OUTN VBSF VDD VSS
* FOLLOWERS: lna's, one a side, each with its own M4R on the shared VBSF
XBP INP OUTP VBSF VDD VSS lna_buffer
XBN INN OUTN VBSF VDD VSS lna_buffer
.ends lnad_buffer
