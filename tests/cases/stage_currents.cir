* Stage currents through drain coils named as in the power bench: 1, 0.5 and 2 mA, and 0.1 mA of bias
.param stage2=0.5m lin_extra=0
.subckt coil a b
l1 a b 1u
.ends coil

.subckt stages vdd
xl1 d1 vdd coil
r1 d1 0 1.8k
xl2 d2 vdd coil
i2 d2 0 {stage2}
xl3 d3 vdd coil
r3 d3 0 900
rbias vdd 0 18k
* the linear range's extra supply current, from 1.5 us
ilin vdd 0 pwl(0 0 1.5u 0 1.51u {lin_extra})
.ends stages

vsupply supply 0 1.8
xdut supply stages

.control
tran 10n 2u
write stage_currents.raw v(supply) i(vsupply) i(l.xdut.xl1.l1) i(l.xdut.xl2.l1) i(l.xdut.xl3.l1)

* stage two pushing current back into the supply, which no stage can do
alterparam stage2=-0.5m
reset
tran 10n 2u
write stage_currents_reversed.raw v(supply) i(vsupply) i(l.xdut.xl1.l1) i(l.xdut.xl2.l1) i(l.xdut.xl3.l1)

* 1 mA more from the supply once LIN is high
alterparam stage2=0.5m
alterparam lin_extra=1m
reset
tran 10n 2u
write stage_currents_lin.raw v(supply) i(vsupply) i(l.xdut.xl1.l1) i(l.xdut.xl2.l1) i(l.xdut.xl3.l1)
.endc
.end
