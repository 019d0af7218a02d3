* Dapwing wake after a range change in sleep: awake in state a, EN low, the pins set to state b, EN high
* The parameter change is 10*a + b with the switch deck's states (1 high gain, 2 low gain, 3 the
* linear range, 4 the lowest state), so change = 12 sleeps in high gain and wakes in low gain.
.param change=12 lead=200n fall=50n asleep=2u
.param state_a={floor(change/10)} state_b={change - 10*floor(change/10)}
.param hg_a={state_a - 2*floor(state_a/2)} hg_b={state_b - 2*floor(state_b/2)}
.param lin_a={floor(state_a/3)} lin_b={floor(state_b/3)}
.param edge={fall + asleep} swap={fall + 0.5*asleep}
.include benches/wake_parts.spice

* awake from the old state's operating point, then the pins move halfway through the sleep
vsupply supply 0 {vdd}
ven en_in 0 pwl(0 {vdd} {fall} {vdd} {fall+100p} 0 {edge} 0 {edge+100p} {vdd})
vhg hg_in 0 pwl(0 {vdd*hg_a} {swap} {vdd*hg_a} {swap+100p} {vdd*hg_b})
vlin lin_in 0 pwl(0 {vdd*lin_a} {swap} {vdd*lin_a} {swap+100p} {vdd*lin_b})

* the reference goes off with EN and comes back a lead time before it
viref_on iref_on 0 pwl(0 1 {fall} 1 {fall+10n} 0 {edge-lead} 0 {edge-lead+10n} 1)
vtone_gate tone_gate 0 pwl(0 0 {edge-250n} 0 {edge-240n} 1)

* KLU gives SPARSE 1.3's waveform in about two thirds of its time (design notes, Simulation time)
.options klu

* The run ends 1.05 us after EN rises, not the wake-up benches' 2 us, to keep one run under
* 10 minutes, so the post is told the shorter awake interval. Times below are literal, because
* a .param is no vector here.
.control
save v(en) v(emf) v(rfout) v(xdut.xcore.vb2)
tran 5p 3.1u 0 40p
write wakeup_change.raw v(en) v(emf) v(rfout)
meas tran vb2_awake_v find v(xdut.xcore.vb2) at=40n
meas tran vb2_asleep_v find v(xdut.xcore.vb2) at=2.04u
meas tran vb2_final_v avg v(xdut.xcore.vb2) from=3.0u to=3.1u
.endc
.end
