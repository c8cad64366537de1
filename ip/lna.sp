.include lna_coil.sp
.include lna_core.sp

* GATE COIL: with Ls, resonates Cgs in series with the DC block at 2.44 GHz. The
* gate poly, 100 fingers contacted at both ends, is about 0.9 ohm.
.subckt lna_gate RF_IN RFIN
XLG RF_IN GP lna_coil l=7.3n
RGP GP RFIN 0.9
.ends lna_gate

* SOURCE DEGENERATION: the source coil and the on-chip source route. Extraction
* gives no inductance, so the route is lumped here: M1's source straps and bus
* run about 25 um to the SRC pin (0.8 pH/um, three met3 straps in parallel).
* The coil is the 0.58 nH total less the route.
.subckt lna_source SRC VSS
LSRC SRC SRCR 20p
RSRC SRCR SRCB 0.25
XLS SRCB VSS lna_coil l=0.56n
.ends lna_source

* DRAIN COIL: to the core's VDD, the node RL and the fixed MIM return to. The
* tank route runs about 85 um from M2's drains over the TANK plate to the pin.
.subckt lna_drain VDD TANK
XLD VDD TANKP lna_coil l=1.2n
LTK TANKP TANKR 45p
RTK TANKR TANK 0.05
.ends lna_drain

.subckt lna RF_IN RF_OUT IREF B0 B1 VDD VSS
XGATE RF_IN RFIN lna_gate

* SOURCE COIL AND ROUTE: wT Ls makes the rest of the 50 ohm input after the gate
* coil's loss
XSRC SRC VSS lna_source

XDRAIN VDDC TANK lna_drain

* VDD ROUTE: 80 um from the VDD pad
LVDD VDD VDDR 64p
RVDD VDDR VDDC 0.25

XCORE RFIN SRC TANK RF_OUT IREF B0 B1 VDDC VSS lna_core
.ends lna
