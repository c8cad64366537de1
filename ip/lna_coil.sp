.subckt lna_coil A B l=1n
L1 A mid {l}
* SERIES LOSS: Q = 10 at 2.4 GHz
R1 mid B {2*3.14159265*2.4e9*l/10}
.ends lna_coil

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
