* Asymmetric L-pad S-parameters over 0.1 to 10 GHz in 0.1 GHz steps, one point on 2.40 GHz
.include lpad.sub
v1 e1 0 dc 0 ac 1
v2 e2 0 dc 0 ac 0
rport1 e1 port1 50 noisy=0
rport2 e2 port2 50 noisy=0
xdut port1 port2 lpad
.options num_threads=1
.control
ac lin 100 0.1e9 10e9
set filetype=binary
write sparam_p1.raw v(port1) v(port2)
alter v1 acmag=0
alter v2 acmag=1
ac lin 100 0.1e9 10e9
write sparam_p2.raw v(port1) v(port2)
.endc
.end
