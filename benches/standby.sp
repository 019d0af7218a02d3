* Dapwing standby current after a wake, reference off, both HG levels with LIN low, then with LIN high
.include benches/board.spice

vsupply supply 0 {vdd}
ven en_in 0 pwl(0 0 0.3u 0 0.3001u {vdd} 1.3u {vdd} 1.3001u 0)
vhg hg_in 0 pwl(0 0 11.3u 0 11.3001u {vdd} 31.3u {vdd} 31.3001u 0)
vlin lin_in 0 pwl(0 0 21.3u 0 21.3001u {vdd})
xdut rfin rfout en hg iref vdd 0 lin dapwing_lna

viref_on iref_on 0 pwl(0 0 0.1u 0 0.11u 1 1.3u 1 1.31u 0)

rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 0.15p

* Gear integration, because trapezoidal integration rings point to point in the supply
* loop after each control edge and the window means pick that up.
.options method=gear

.control
save v(supply) i(vsupply) v(en) v(hg) v(lin)
tran 1n 41.3u 0 20n
write standby.raw v(supply) i(vsupply) v(en) v(hg) v(lin)
.endc
.end
