* Off-chip coil: inductance with the series loss that gives Q = 8 at 2.44 GHz
* The resistor is an ordinary SPICE resistor, so it is noisy at the bench temperature.
* bond is the part of l that a bond wire outside this subcircuit carries, so that the wire can
* couple to its neighbours. The loss stays on the whole of l.
.subckt lna_coil a b l=1n bond=0
l1 a mid {l - bond}
r1 mid b {2*3.141592653589793*2.44e9*l/8}
.ends lna_coil
