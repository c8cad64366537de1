.include lna_buffer_rows.sp

* FOLLOWER: M3 and its M4 sink from the gate G on; lna's and each side of Kelvane-D's
.subckt lna_follower G OUT VBSF VDD VSS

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
.ends lna_follower

.subckt lna_buffer IN OUT VBSF VDD VSS

* GATE STOPPER: about 10 ohm of n+ poly (48 ohm a square over 0.21 square); it keeps a
* series loss in M3's gate while adding a tenth of the noise of the 105 ohm res_high_po
* it replaced, whose thermal noise was a quarter of the added noise at ss_hot and, with
* the gain code trimming the gain to 8 dB, put the noise figure over 5 dB at the hot,
* 1.62 V crossings with high passives. The follower stays stable with it: K holds
* above 1 to 50 GHz (doc/design-notes.md, Stretch noise figure, attempt 1).
XRG IN G sky130_fd_pr__res_generic_po W=5.73 L=1.2

XF G OUT VBSF VDD VSS lna_follower
.ends lna_buffer
