* Dapwing model bench: the whole chain, driven from port one as in the sparam bench
.include benches/board.spice

vsupply supply 0 {vdd}
ven en_in 0 {vdd}
vhg hg_in 0 {vdd}
vlin lin_in 0 0
viref_on iref_on 0 1

xdut port1 port2 en hg iref vdd 0 lin dapwing_lna

vport1 emf1 0 dc 0 ac 1
rport1 emf1 port1 50
rport2 port2 emf2 50
vport2 emf2 0 dc 0 ac 0
