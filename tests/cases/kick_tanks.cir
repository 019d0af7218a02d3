* Kick test: three 2.44 GHz tanks ringing after a current step, each with a known decay rate
.param r1=15k r2=20k r3=12k level=1
vsupply vdd 0 1.8
vkick kick 0 pwl(0 0 20n 0 20.05n {level})
xdut kick vdd tanks

* A tank of C and R across L decays as exp(-t / (2 R C)). A negative R makes it grow.
.subckt tanks kick vdd
g1 0 d1 kick 0 200u
l1 d1 vdd 2n
c1 d1 vdd 2.127p
r1 d1 vdd {r1}
g2 0 d2 kick 0 200u
l2 d2 vdd 2n
c2 d2 vdd 2.127p
r2 d2 vdd {r2}
g3 0 d3 kick 0 200u
l3 d3 vdd 2n
c3 d3 vdd 2.127p
r3 d3 vdd {r3}
.ends tanks

.options num_threads=1
.control
save v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 2p 345n 0 10p
write kick_decay.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 2p 300n 0 10p
write kick_short.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)

alterparam r1=12k
alterparam r3=15k
reset
save v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 2p 345n 0 10p
write kick_swapped.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)

alterparam r2=-30k
reset
save v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 2p 345n 0 10p
write kick_growing.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)

alterparam level=0
reset
save v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
tran 2p 345n 0 10p
write kick_none.raw v(kick) v(xdut.d1) v(xdut.d2) v(xdut.d3)
.endc
.end
