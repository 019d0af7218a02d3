* Dapwing S-parameters in both gain ranges and with LIN high, 50 ohm ports
.include benches/board.spice
.param lin_level=0

vsupply supply 0 {vdd}
ven en_in 0 {vdd}
vhg hg_in 0 {vdd}
vlin lin_in 0 {lin_level*vdd}
viref_on iref_on 0 1

xdut port1 port2 en hg iref vdd 0 lin dapwing_lna

* ports
vport1 emf1 0 dc 0 ac 1
rport1 emf1 port1 50
rport2 port2 emf2 50
vport2 emf2 0 dc 0 ac 0

.control
save v(port1) v(port2)

* high gain
alter @vport1[acmag] = 1
alter @vport2[acmag] = 0
ac lin 81 2.40g 2.48g
write sparam_hg_band_p1.raw v(port1) v(port2)
ac dec 40 0.1g 10g
write sparam_hg_wide_p1.raw v(port1) v(port2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 81 2.40g 2.48g
write sparam_hg_band_p2.raw v(port1) v(port2)
ac dec 40 0.1g 10g
write sparam_hg_wide_p2.raw v(port1) v(port2)

* low gain
alter vhg dc = 0
alter @vport1[acmag] = 1
alter @vport2[acmag] = 0
ac lin 81 2.40g 2.48g
write sparam_lg_band_p1.raw v(port1) v(port2)
ac dec 40 0.1g 10g
write sparam_lg_wide_p1.raw v(port1) v(port2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 81 2.40g 2.48g
write sparam_lg_band_p2.raw v(port1) v(port2)
ac dec 40 0.1g 10g
write sparam_lg_wide_p2.raw v(port1) v(port2)

* linear range: LIN high from a reset, which also brings HG and the ports back
alterparam lin_level = 1
reset
save v(port1) v(port2)
alter @vport1[acmag] = 1
alter @vport2[acmag] = 0
ac lin 81 2.40g 2.48g
write sparam_lin_band_p1.raw v(port1) v(port2)
ac dec 40 0.1g 10g
write sparam_lin_wide_p1.raw v(port1) v(port2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 81 2.40g 2.48g
write sparam_lin_band_p2.raw v(port1) v(port2)
ac dec 40 0.1g 10g
write sparam_lin_wide_p2.raw v(port1) v(port2)

* lowest state: LIN high and HG low
alter vhg dc = 0
alter @vport1[acmag] = 1
alter @vport2[acmag] = 0
ac lin 81 2.40g 2.48g
write sparam_lowest_band_p1.raw v(port1) v(port2)
ac dec 40 0.1g 10g
write sparam_lowest_wide_p1.raw v(port1) v(port2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 81 2.40g 2.48g
write sparam_lowest_band_p2.raw v(port1) v(port2)
ac dec 40 0.1g 10g
write sparam_lowest_wide_p2.raw v(port1) v(port2)
.endc
.end
