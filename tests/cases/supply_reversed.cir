* Supply written the wrong way round, so ngspice's source current has the other sign
vsupply 0 supply dc -1.98
rload supply 0 660e3
.options num_threads=1
.control
tran 50n 10u
write standby.raw i(vsupply) v(supply)
.endc
.end
