.include lna_coil.sp
.include lna_core.sp

.subckt lna RF_IN RF_OUT IREF B0 B1 T0 T1 T2 T3 T4 VDD VSS
XGATE RF_IN RFIN lna_gate

* SOURCE COIL AND ROUTE: wT Ls makes the rest of the 50 ohm input after the gate
* coil's loss
XSRC SRC VSS lna_source

XDRAIN VDDC TANK lna_drain

* VDD ROUTE: 80 um from the VDD pad
LVDD VDD VDDR 64p
RVDD VDDR VDDC 0.25

XCORE RFIN SRC TANK RF_OUT IREF B0 B1 T0 T1 T2 T3 T4 VDDC VSS lna_core
.ends lna
