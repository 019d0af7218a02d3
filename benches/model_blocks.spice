* Dapwing model bench: each stage with its real neighbours as source and load
.include benches/board.spice
.param hg_level=1 lin_level=0 drive_port=0 drive_d1=0 drive_d2=0
.param c_short0=1e-21 c_short1=1e-21 c_short2=1e-21 c_short3=1e-21

vsupply supply 0 {vdd}
ven en_in 0 {vdd}
vhg hg_in 0 {hg_level*vdd}
vlin lin_in 0 {lin_level*vdd}
viref_on iref_on 0 1

* dapwing_lna with G1, the three drains and the held nodes brought out
xdut rfin rfout en hg iref vdd 0 lin g1 d1 d2 d3 held_vb1 held_vb2 held_vb3 held_vcash dapwing_lna_probed

* ports, noiseless so that F counts the amplifier alone
vport1 emf1 0 dc 0 ac 1 sin(0 {drive_port} 2.44g)
rport1 emf1 rfin 50 noisy=0
rport2 rfout 0 50 noisy=0

* AC shorts to ground, open at 1e-21 F until altered
vsense0 g1 short0 0
cshort0 short0 0 {c_short0}
vsense1 d1 short1 0
cshort1 short1 0 {c_short1}
vsense2 d2 short2 0
cshort2 short2 0 {c_short2}
vsense3 d3 short3 0
cshort3 short3 0 {c_short3}

* test currents into the drains and the reference
iinject1 0 d1 dc 0 ac 0 sin(0 {drive_d1} 2.44g)
iinject2 0 d2 dc 0 ac 0 sin(0 {drive_d2} 2.44g)
iinject3 0 d3 dc 0 ac 0
iinject_ref 0 iref dc 0 ac 0

* Held nodes: a test current each, and a source that holds the node once its resistor is
* altered from 1e12 to 1 ohm. At 1e12 ohm it draws about as much as gmin.
iheld_vb1 0 held_vb1 dc 0 ac 0
iheld_vb2 0 held_vb2 dc 0 ac 0
iheld_vb3 0 held_vb3 dc 0 ac 0
iheld_vcash 0 held_vcash dc 0 ac 0
rforce_vb1 held_vb1 force_vb1 1e12
rforce_vb2 held_vb2 force_vb2 1e12
rforce_vb3 held_vb3 force_vb3 1e12
rforce_vcash held_vcash force_vcash 1e12
vforce_vb1 force_vb1 0 dc 0
vforce_vb2 force_vb2 0 dc 0
vforce_vb3 force_vb3 0 dc 0
vforce_vcash force_vcash 0 dc 0
