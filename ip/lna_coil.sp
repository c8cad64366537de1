.subckt lna_coil A B l=1n
L1 A mid {l}
* SERIES LOSS: Q = 10 at 2.4 GHz
R1 mid B {2*3.14159265*2.4e9*l/10}
.ends lna_coil
