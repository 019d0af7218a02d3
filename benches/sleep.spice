* Dapwing held bias over a long sleep, reference off, no tone
.include benches/board.spice
.param awake=1u

* awake from the DC point, then EN low and the reference off for 10 ms
vsupply supply 0 {vdd}
ven en_in 0 pwl(0 {vdd} {awake} {vdd} {awake+100p} 0)
vhg hg_in 0 {hg_level*vdd}
vlin lin_in 0 0
xdut rfin rfout en hg iref vdd 0 lin dapwing_lna
viref_on iref_on 0 pwl(0 1 {awake} 1 {awake+10n} 0)

rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 0.15p

* Gear integration, as in the standby bench, because the trapezoidal rule rings in the supply
* loop after the EN edge. A 2 us step limit still resolves the millisecond leakage.
.options method=gear

.control
save v(en) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.vb3) v(xdut.xcore.vcash)
tran 10n 10.01m 0 2u
write sleep.raw v(en) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.vb3) v(xdut.xcore.vcash)
.endc
.end
