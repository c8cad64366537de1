* a small extracted Kelvane-D core for the wiring reader
.subckt lnad_core RFINP RFINN SRCP SRCN TANKP TANKN RF_OUTP RF_OUTN IREF B0 B1 G0 G1 VDD VSS
X0 xin_xhp_x xin_ta TANKP VSS sky130_fd_pr__nfet_01v8 ad=0.5775 pd=3.83 as=0.5775 ps=3.83 w=3.5 l=0.15
Cw0 B0 B1 1.5e-14
Cw1 RFINP xin_xhp_g 1.8e-13
Cw2 RFINN xin_xhn_g 1.8e-13
Cw3 TANKP xin_xhp_x 4.1e-14
Cw4 TANKN VSS 1.2e-13
Cw5 TANKP TANKN 2.0e-15
Cw6 RF_OUTP VSS 5.4e-14
Cw7 RF_OUTN VSS 5.3e-14
Cw8 xin_xhp_x xin_ta 3.0e-15
Cw9 xbf_xbp_g TANKP 1.1e-15
Cw10 VSS xtk_n0p 6.6e-14
Cw11 vb vc 2.0e-16
Cw12 TANKP VDD 1.4e-13
.ends
