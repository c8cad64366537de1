* Kelvane LNA: the core with its coils and route estimates
*
* Extraction gives no inductance, so the on-chip routes that matter are lumped
* here, outside the drawn core, at 0.8 pH/um and 0.03 ohm/um (metal 4, 3 um).
.include lna_coil.sp
.include lna_core.sp

.subckt lna RF_IN RF_OUT IREF B0 B1 VDD VSS

* GATE COIL: with Ls, resonates Cgs in series with the DC block at 2.44 GHz
XLG RF_IN GP lna_coil l=7.3n

* GATE POLY: 100 fingers contacted at both ends, about 0.9 ohm
RGP GP RFIN 0.9

* SOURCE COIL: wT Ls makes the rest of the 50 ohm input after the gate coil's loss
XLS SRCB VSS lna_coil l=0.5n

* SOURCE ROUTE: 100 um from M1's source bus to the SRC pad
LSRC SRC SRCR 80p
RSRC SRCR SRCB 0.3

* DRAIN COIL: to the core's VDD, the node RL and the fixed MIM return to
XLD VDDC TANKP lna_coil l=1.2n

* TANK ROUTE: 60 um
LTK TANKP TANKR 48p
RTK TANKR TANK 0.2

* VDD ROUTE: 80 um from the VDD pad
LVDD VDD VDDR 64p
RVDD VDDR VDDC 0.25

XCORE RFIN SRC TANK RF_OUT IREF B0 B1 VDDC VSS lna_core
.ends lna
