* Dapwing wake-up stimulus, shared by both gain ranges
* Run 1 holds the supply and wakes twice (a long sleep, then a warm wake after 2 us of sleep).
* Run 2 ramps the supply from 0 with EN low and wakes once.
.include benches/wake_parts.spice
.param powerup=0 shift=0 lead=200n

vhg hg_in 0 {hg_level*vdd}
vlin lin_in 0 {lin_level*vdd}

vsupply supply 0 pwl(0 {vdd*(1-powerup)} 0.5u {vdd} 10u {vdd})
ven en_in 0 pwl(0 0 {0.3u+shift} 0 {0.3u+shift+100p} {vdd}
+ {2.4u+shift} {vdd} {2.4u+shift+100p} 0 {4.4u+shift} 0 {4.4u+shift+100p} {vdd})

* the radio turns the reference on a lead time before EN and off with it
viref_on iref_on 0 pwl(0 0 {0.3u+shift-lead} 0 {0.3u+shift-lead+10n} 1
+ {2.4u+shift} 1 {2.4u+shift+10n} 0 {4.4u+shift-lead} 0 {4.4u+shift-lead+10n} 1)

* the tone, on only around each wake
vtone_gate tone_gate 0 pwl(0 0 {0.05u+shift} 0 {0.06u+shift} 1
+ {2.45u+shift} 1 {2.46u+shift} 0 {4.15u+shift} 0 {4.16u+shift} 1)

* A long sleep leaks the held nodes to near 0 V, while the DC point with EN low leaves them at
* a gmin balance near VDD/2, so they start from 0 V. The supply ramp of run 2 starts at 0 V anyway.
.ic v(xdut.xcore.vb1)=0 v(xdut.xcore.vb2)=0 v(xdut.xcore.vb3)=0 v(xdut.xcore.vcash)=0

* KLU gives SPARSE 1.3's waveform in about two thirds of its time (design notes, Simulation time)
.options klu

* A 40 ps step limit keeps ten points in each tone period (bench times give the run times).
.control
save v(en) v(emf) v(rfout) v(xdut.xcore.vcas) v(xdut.xcore.vcash) v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(xdut.xcore.vb3)
tran 5p 6.5u 0 40p
write wakeup_sleep.raw v(en) v(emf) v(rfout)

* held nodes after the long sleep, and the VCAS dip on the warm wake
meas tran vb1_asleep_v find v(xdut.xcore.vb1) at=0.25u
meas tran vb2_asleep_v find v(xdut.xcore.vb2) at=0.25u
meas tran vb3_asleep_v find v(xdut.xcore.vb3) at=0.25u
meas tran vcash_asleep_v find v(xdut.xcore.vcash) at=0.25u
meas tran vcash_warm_min_v min v(xdut.xcore.vcash) from=4.4u to=5.4u
meas tran vcas_final_v avg v(xdut.xcore.vcas) from=6.3u to=6.5u
let vcas_dip_pct = 100 * (vcas_final_v - vcash_warm_min_v) / vcas_final_v
print vcas_dip_pct

alterparam powerup = 1
alterparam shift = 1u
reset
save v(en) v(emf) v(rfout)
tran 5p 3.4u 0 40p
write wakeup_powerup.raw v(en) v(emf) v(rfout)
.endc
.end
