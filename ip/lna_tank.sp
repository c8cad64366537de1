* Drain LC tank with a two-bit MIM bank
*
* RL and the fixed MIM return to VDD, the node that Ld returns to, so the main
* LC loop closes on chip. Only the small bank returns to VSS, with the VDD
* decoupling beside it.

.subckt lna_tank TANK B0 B1 VDD VSS

* LOAD: 4 x 356 ohm in parallel, with the coil's loss 60 ohm at the drain (Q_L 3.3)
XRL0 TANK VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRL1 TANK VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRL2 TANK VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRL3 TANK VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0

* FIXED CAPACITANCE: 2.5 pF, which with the devices' 0.3 pF centres code 1.5 at tt
XCF0 TANK VDD sky130_fd_pr__cap_mim_m3_1 W=24.9 L=24.9
XCF1 TANK VDD sky130_fd_pr__cap_mim_m3_1 W=24.9 L=24.9

* BIT 0: 0.3 pF, a 4 % step of the centre; switch Ron about 15 ohm (switched Q 20);
* off, the weak pfet holds N0 at VDD so the swing never forward-biases the junction
XCB0 TANK N0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2
XSW0 N0 B0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=12 ad=8.4 as=9.8 pd=37.6 ps=44.4
XPU0 N0 B0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 1: twice bit 0
XCB1A TANK N1 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2
XCB1B TANK N1 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2
XSW1 N1 B1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=24 ad=16.8 as=18.2 pd=74.4 ps=81.2
XPU1 N1 B1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VDD DECOUPLING: 10 pF, over ten times the bank
XCD0 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD2 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD3 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD4 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD5 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD6 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD7 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD8 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD9 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD10 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD11 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD12 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD13 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD14 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD15 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD16 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD17 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD18 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD19 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
.ends lna_tank
