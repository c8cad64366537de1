.include lna_buffer_rows.sp

.subckt lna_buffer IN OUT VBSF VDD VSS

* GATE STOPPER: about 105 ohm with its contact heads; damps the follower's negative
* input resistance above 5 GHz. L = 0.6 um is the shortest body Magic reads as a
* resistor once the heads' 0.08 um terminal margins are taken off.
XRG IN G VSS sky130_fd_pr__res_high_po W=5.73 L=0.6

* M3 FOLLOWER: 200 um in two rows of 20 fingers, gm about 53 mS at 5.3 mA, so A_buf
* is about 0.6 into 50 ohm
XM3A VDD G OUT VSS lna_m3_row
XM3B VDD G OUT VSS lna_m3_row

* M4 SINK: 80 fingers of 2 um / 0.5 um, 40 times M4R, drawn as two rows of 41 with
* M4R in the first
XM4A OUT VBSF VSS VSS lna_m4_row
XM4B OUT VBSF VSS VSS lna_m4_row
XM4C OUT VBSF VSS VSS lna_m4_row
XM4D OUT VBSF VSS VSS lna_m4_row

* M4 REFERENCE: two fingers in the middle of M4's first row, fed by the pfet copy in
* lna_bias
XM4R0 VBSF VBSF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
XM4R1 VBSF VBSF VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.33 as=0.33 pd=2.33 ps=2.33
.ends lna_buffer
