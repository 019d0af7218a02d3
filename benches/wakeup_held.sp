* Dapwing wake-up after a sleep, the held nodes started where the sleep run left them
.param hg_level=1 lin_level=0 lead=200n edge=0.3u
.param vb1_start=0 vb2_start=0 vb3_start=0 vcash_start=0
.include benches/wake_parts.spice

vhg hg_in 0 {hg_level*vdd}
vlin lin_in 0 {lin_level*vdd}

* asleep with the reference off, which turns on a lead time before EN rises
vsupply supply 0 {vdd}
ven en_in 0 pwl(0 0 {edge} 0 {edge+100p} {vdd})
viref_on iref_on 0 pwl(0 0 {edge-lead} 0 {edge-lead+10n} 1)
vtone_gate tone_gate 0 pwl(0 0 {edge-250n} 0 {edge-240n} 1)

.ic v(xdut.xcore.vb1)={vb1_start} v(xdut.xcore.vb2)={vb2_start} v(xdut.xcore.vb3)={vb3_start}
+ v(xdut.xcore.vcash)={vcash_start}

* the wake deck's step limit, over one wake and the 2 us the final needs
.control
save v(en) v(emf) v(rfout) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.vb3) v(xdut.xcore.vcash)
tran 5p 2.45u 0 40p
write wakeup_held.raw v(en) v(emf) v(rfout)
meas tran vb1_start_v find v(xdut.xcore.vb1) at=0.25u
meas tran vb2_start_v find v(xdut.xcore.vb2) at=0.25u
meas tran vb3_start_v find v(xdut.xcore.vb3) at=0.25u
meas tran vcash_start_v find v(xdut.xcore.vcash) at=0.25u
.endc
.end
