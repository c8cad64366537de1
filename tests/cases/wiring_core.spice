* a small extracted core for the wiring reader
.subckt lna_core RFIN SRC TANK RF_OUT IREF B0 B1 T0 T1 T2 T3 T4 VDD VSS
X0 TANK vc xin_x VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=3.83 as=1.05 ps=7.6 w=3.5 l=0.15
X1 VDD VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 B0 B1 1.9e-17
Cw1 RFIN xin_g 1.8e-13
Cw2 IREF xin_g 2.8e-16
Cw3 TANK VDD 1.4e-13
Cw4 TANK xin_x 4.1e-14
Cw5 TANK xbf_g 1.2e-15
Cw6 RF_OUT TANK 8.1e-17
Cw7 RF_OUT VSS 5.4e-14
Cw8 VSS xtk_n1 6.6e-14
Cw9 TANK vc 6.8e-15
.ends
.subckt other a b
Cw0 TANK a 1e-12
.ends
