* Matched 10 dB pi attenuator noise at 290 K with noiseless ports
v1 e1 0 dc 0 ac 1
rport1 e1 port1 50 noisy=0
rport2 port2 0 50 noisy=0
xdut port1 port2 pipad
.subckt pipad a b
xin a 0 shunt
r1 a b 71.15125
xout b 0 shunt
.ends pipad
.subckt shunt a b
r1 a b 96.24753
.ends shunt
.options num_threads=1 sparse temp=16.85 tnom=16.85
.noise v(port2) v1 lin 1 2.44e9 2.44e9 1
.control
run
setplot noise1
set filetype=binary
write noise.raw all
.endc
.end
