* The steering's gate drivers and decode inverter, shared by lnad's gain step and
* lna's gain trim

* CASCODE GATE DRIVER: VC when ENB is low, VSS when high; an inverter supplied from
* VC, so it passes the bias and never the supply. Make before break (DL-1): the 2 um
* pfet raises a line to 90 % in 14 ns at tt (31 ns at ss_cold), while the pull-down,
* 0.42 um by 16 um (about 100 kohm), holds the line it releases above 90 % for 28 to
* 41 ns and halves it in 110 to 170 ns, so the units that take M1's current are on
* before those that gave it turn off, and M1's drain stays up.
.subckt lnad_gate_driver ENB OUT VC VSS
XP OUT ENB VC VC sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lnad_gate_driver

* DECODE INVERTER: minimum logic; it drives only the gate drivers
.subckt lnad_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lnad_inv
