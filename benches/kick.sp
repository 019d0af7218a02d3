* Dapwing ring-down after a current step into RFIN, no tone, both gain ranges with LIN low and high
.include benches/board.spice

* EN is high from the start, so the DC point is the awake bias and no wake is simulated.
.param hg_level=1 lin_level=0
vsupply supply 0 {vdd}
ven en_in 0 {vdd}
vhg hg_in 0 {hg_level*vdd}
vlin lin_in 0 {lin_level*vdd}
viref_on iref_on 0 1
xdut rfin rfout en hg iref vdd 0 lin dapwing_lna

rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 0.15p

* kick, 50 ps edge
.param kick_current=200u
vkick kick 0 pwl(0 0 20n 0 20.05n 1)
gkick 0 rfin kick 0 {kick_current}

* KLU gives SPARSE 1.3's waveform in about two thirds of its time (design notes, Simulation time)
.options klu

* Trapezoidal integration (the default) is kept on purpose. Gear damps a 2.44 GHz mode by
* about 230 dB over 300 ns at a 20 ps step, which would hide a loop that grows slowly.
.control
save v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 5p 345n 0 20p
write kick_hg.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)

* A DC point taken after a transient in the same deck comes out wrong when the deck has coupled
* inductors (the drains read 0.08 V at tt), so the low range starts from a reset.
alterparam hg_level = 0
reset
save v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 5p 345n 0 20p
write kick_lg.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)

* linear range and lowest state
alterparam hg_level = 1
alterparam lin_level = 1
reset
save v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 5p 345n 0 20p
write kick_lin.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)

alterparam hg_level = 0
reset
save v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 5p 345n 0 20p
write kick_lowest.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
.endc
.end
