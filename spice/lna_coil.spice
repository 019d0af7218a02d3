* Off-chip coil: inductance with the series loss that gives Q = 8 at 2.44 GHz
* The resistor is an ordinary SPICE resistor, so it is noisy at the bench temperature.
.subckt lna_coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.141592653589793*2.44e9*l/8}
.ends lna_coil
