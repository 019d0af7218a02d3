* Dapwing supply power in high gain, then with LIN high, reference included
.include benches/board.spice

vsupply supply 0 {vdd}
ven en_in 0 {vdd}
vhg hg_in 0 {vdd}
vlin lin_in 0 pwl(0 0 2u 0 2.0001u {vdd})
xdut rfin rfout en hg iref vdd 0 lin dapwing_lna

viref_on iref_on 0 1

rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 0.15p

* Gear integration, because trapezoidal integration rings point to point in the supply
* loop after each control edge and the window means pick that up.
.options method=gear

* Each stage's current is read in its drain coil, which stays outside the drawn core.
.control
save v(supply) i(vsupply) i(l.xdut.xl1.l1) i(l.xdut.xl2.l1) i(l.xdut.xl3.l1)
tran 1n 4u 0 10n
write power.raw v(supply) i(vsupply) i(l.xdut.xl1.l1) i(l.xdut.xl2.l1) i(l.xdut.xl3.l1)
.endc
.end
