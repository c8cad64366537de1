.include lna_tank_rows.sp

* BANK BIT: a MIM from each side to its plate, the switch between the plates; the
* plates sit at VSS through the weak nfets when the bit is on and at VDD through
* the weak pfets when it is off, so the switch's junctions never forward-bias
.subckt lnad_bank_plate N B VDD VSS
XPU N B VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XPD N B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
.ends lnad_bank_plate

.subckt lnad_tank TANKP TANKN B0 B1 VDD VSS

* LOAD: lna's 89 ohm from each side to VDD, where the drain coils return. To VDD
* rather than across the pair, so that the common mode is loaded as hard as the
* differential one; the halves' currents cancel in VDD.
XRLP0 TANKP VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRLP1 TANKP VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRLP2 TANKP VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRLP3 TANKP VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRLN0 TANKN VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRLN1 TANKN VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRLN2 TANKN VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0
XRLN3 TANKN VDD VSS sky130_fd_pr__res_high_po W=5.73 L=5.0

* FIXED CAPACITANCE: 1.15 pF across the pair, lna's 2.3 pF a side; two MIMs of
* opposite orientation so that each side carries one bottom plate
XCF0 TANKP TANKN sky130_fd_pr__cap_mim_m3_1 W=17.0 L=17.0
XCF1 TANKN TANKP sky130_fd_pr__cap_mim_m3_1 W=17.0 L=17.0

* BIT 0: lna's 0.6 pF a side; its switch is lna's, whose Ron counts half a side
XCB0P TANKP N0P sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XCB0N TANKN N0N sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XSW0 N0P B0 N0N VSS lna_switch_row
XPL0P N0P B0 VDD VSS lnad_bank_plate
XPL0N N0N B0 VDD VSS lnad_bank_plate

* BIT 1: twice bit 0
XCB1PA TANKP N1P sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XCB1PB TANKP N1P sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XCB1NA TANKN N1N sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XCB1NB TANKN N1N sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3
XSW1A N1P B1 N1N VSS lna_switch_row
XSW1B N1P B1 N1N VSS lna_switch_row
XPL1P N1P B1 VDD VSS lnad_bank_plate
XPL1N N1N B1 VDD VSS lnad_bank_plate

* VDD DECOUPLING: lna's 45 pF, for the supply; the signal no longer loops through it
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
.ends lnad_tank
