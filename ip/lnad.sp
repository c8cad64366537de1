.include lna_coil.sp
.include lnad_core.sp

* SOURCE ROUTE AND COIL: the SRC pin sits on M1's source bus at the core's edge, so
* the route is M1's source straps, about 17 um from the middle of the five rows to the
* pin (0.8 pH/um as lna's). The coil is lna's 0.58 nH total less the route.
.subckt lnad_source SRC VSS
LSRC SRC SRCR 14p
RSRC SRCR SRCB 0.17
XLS SRCB VSS lna_coil l=0.566n
.ends lnad_source

* DRAIN COIL AND ROUTE: the TANK pin is the top of the 4 um met4 strap at the half's
* inner edge; the tank's MIMs and loads hang on the strap 31 um down and 29 um across
* the tank's stub and sheet, about 60 um at 0.53 pH/um as lna's tank route
.subckt lnad_drain VDD TANK
XLD VDD TANKP lna_coil l=1.2n
LTK TANKP TANKR 32p
RTK TANKR TANK 0.04
.ends lnad_drain

* OFF-CORE COILS AND ROUTES: lna's gate and drain coils and the source coil, one set
* a side; the drain coils meet at the centre tap on the core's VDD
.subckt lnad RF_INP RF_INN RF_OUTP RF_OUTN IREF B0 B1 G0 G1 VDD VSS
XGATEP RF_INP RFINP lna_gate
XGATEN RF_INN RFINN lna_gate
XSRCP SRCP VSS lnad_source
XSRCN SRCN VSS lnad_source
XDRAINP VDDC TANKP lnad_drain
XDRAINN VDDC TANKN lnad_drain

* VDD ROUTE: lna's 80 um from the VDD pad to the centre tap; inside the core the
* loads' VDD strap runs beside the VDD pin
LVDD VDD VDDR 64p
RVDD VDDR VDDC 0.25

XCORE RFINP RFINN SRCP SRCN TANKP TANKN RF_OUTP RF_OUTN IREF B0 B1 G0 G1 VDDC VSS lnad_core
.ends lnad
