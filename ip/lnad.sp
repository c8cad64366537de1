.include lna_coil.sp
.include lnad_core.sp

* OFF-CORE COILS AND ROUTES: lna's gate, source and drain coils with their route
* estimates, one set a side; the drain coils meet at the centre tap on the core's VDD
.subckt lnad RF_INP RF_INN RF_OUTP RF_OUTN IREF B0 B1 G0 G1 VDD VSS
XGATEP RF_INP RFINP lna_gate
XGATEN RF_INN RFINN lna_gate
XSRCP SRCP VSS lna_source
XSRCN SRCN VSS lna_source
XDRAINP VDDC TANKP lna_drain
XDRAINN VDDC TANKN lna_drain

* VDD ROUTE: lna's 80 um from the VDD pad
LVDD VDD VDDR 64p
RVDD VDDR VDDC 0.25

XCORE RFINP RFINN SRCP SRCN TANKP TANKN RF_OUTP RF_OUTN IREF B0 B1 G0 G1 VDDC VSS lnad_core
.ends lnad
