.include lna_tank_rows.sp

.subckt lna_tank TANK B0 B1 VDD VSS

* LOAD: 4 x 356 ohm in parallel, with the coil's loss 60 ohm at the drain (Q_L 3.3).
* RL and the fixed MIMs return to VDD, where Ld returns, so the main LC loop
* closes on chip; only the bank returns to VSS.
XRL0 TANK VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRL1 TANK VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRL2 TANK VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRL3 TANK VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0

* FIXED CAPACITANCE: 2.3 pF; with the devices', the off bank's and the drawn
* wiring's 0.8 pF the extracted codes sit at 2.61, 2.40, 2.25 and 2.12 GHz at tt.
* S21 at 2.44 GHz peaks with the tank a few % above the band, so the trim takes
* code 0 at tt.
XCF0 TANK VDD sky130_fd_pr__cap_mim_m3_1 W=24.0 L=24.0
XCF1 TANK VDD sky130_fd_pr__cap_mim_m3_1 W=24.0 L=24.0

* BIT 0: 0.6 pF, a 7 % step of the centre; switch Ron 6.4 ohm at tt (switched Q
* about 17); off, the weak pfet holds N0 at VDD so the swing never forward-biases
* the switch's junction
XCB0 TANK N0 sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XSW0 N0 B0 VSS VSS lna_switch_row
XPU0 N0 B0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44

* BIT 1: twice bit 0
XCB1A TANK N1 sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XCB1B TANK N1 sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XSW1A N1 B1 VSS VSS lna_switch_row
XSW1B N1 B1 VSS VSS lna_switch_row
XPU1 N1 B1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44

* VDD DECOUPLING: 45 pF, 25 times the bank; it also closes the drain current's loop,
* so its 1.5 ohm at 2.44 GHz is kept small against the 60 ohm load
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
XCD20 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD21 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD22 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD23 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD24 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD25 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD26 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD27 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD28 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD29 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD30 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD31 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD32 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD33 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD34 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCD35 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=25 L=25
.ends lna_tank
