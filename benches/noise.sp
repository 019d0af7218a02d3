* Dapwing noise figure at 2.44 GHz in high gain, and in the linear range
.include benches/board.spice
.param lin_level=0

vsupply supply 0 {vdd}
ven en_in 0 {vdd}
vhg hg_in 0 {vdd}
vlin lin_in 0 {lin_level*vdd}
viref_on iref_on 0 1

xdut rfin rfout en hg iref vdd 0 lin dapwing_lna

* noiseless ports, so that F counts only the amplifier against the source at 290 K
vport1 emf1 0 dc 0 ac 1
rport1 emf1 rfin 50 noisy=0
rport2 rfout 0 50 noisy=0

.control
noise v(rfout) vport1 lin 1 2.44g 2.44g 1
setplot noise1
write noise.raw all

* The noise spectrum is the current plot right after the run, whatever its number.
alterparam lin_level = 1
reset
noise v(rfout) vport1 lin 1 2.44g 2.44g 1
write noise_lin.raw all
.endc
.end
