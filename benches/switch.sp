* Dapwing range switching while awake: one edge of HG or LIN from the old state's awake point
* The parameter edge names the edge as 10*a + b, from state a to state b, where state 1 is high
* gain (HG 1, LIN 0), 2 low gain (HG 0, LIN 0), 3 the linear range (HG 1, LIN 1) and 4 the lowest
* state (HG 0, LIN 1). Adding 100 runs the edge with a -25 dBm tone in place of -40 dBm, so
* edge = 112 is the step down from high gain with the tone that compresses it.
.include benches/board.spice
.param edge=12 late=0 t_edge=300n
.param state_a={floor(edge/10) - 10*floor(edge/100)} state_b={edge - 10*floor(edge/10)}
.param loud={floor(edge/100)}
* HG is high in the odd states and LIN in states 3 and 4; with late = 1 the pins sit in state b
* from the start, for the second small-signal run
.param hg_a={state_a - 2*floor(state_a/2)} hg_b={state_b - 2*floor(state_b/2)}
.param lin_a={floor(state_a/3)} lin_b={floor(state_b/3)}
.param hg_start={hg_a + late*(hg_b - hg_a)} lin_start={lin_a + late*(lin_b - lin_a)}
* -40 dBm available from 50 ohm is 6.3246 mV peak at the source's EMF, and -25 dBm is 15 dB more
.param tone_amplitude={6.3246m * pow(10, 0.75*loud)}

vsupply supply 0 {vdd}
ven en_in 0 {vdd}
viref_on iref_on 0 1
vhg hg_in 0 pwl(0 {vdd*hg_start} {t_edge} {vdd*hg_start} {t_edge+100p} {vdd*hg_b})
vlin lin_in 0 pwl(0 {vdd*lin_start} {t_edge} {vdd*lin_start} {t_edge+100p} {vdd*lin_b})
xdut rfin rfout en hg iref vdd 0 lin dapwing_lna

* The tone from 50 ohm, on from the start. vac carries the small-signal run's 1 V, so that S21
* is 2 v(rfout) / v(emf) with the sparam bench's 50 ohm ports.
btone emf emf_ac v = {tone_amplitude} * sin(2*3.141592653589793*2.44e9*time)
vac emf_ac 0 dc 0 ac 1
rsource emf rfin 50
rload rfout 0 50

* An edge into or out of the lowest state runs at a 20 ps step limit, the others at 40 ps. At
* 40 ps the transient reads the lowest state's gain 1.0 dB under the small-signal run and high
* gain 0.3 dB over it; at 10 ps the two agree within 0.02 dB (design notes, Range switching).
* The flag reaches the control block as the AC value of a source on a node of its own.
.param lowest={floor(state_a/4) + floor(state_b/4)}
vlowest lowest_flag 0 dc 0 ac {lowest}

* KLU gives SPARSE 1.3's waveform in about two thirds of its time (design notes, Simulation time)
.options klu

.control
save v(emf) v(rfout) v(lowest_flag)
* S21 at 2.44 GHz in the old state, then in the new state
ac lin 1 2.44g 2.44g
write switch_ac_a.raw v(emf) v(rfout)
set step_limit = 40p
if mag(v(lowest_flag)) > 0.5
  set step_limit = 20p
end
alterparam late = 1
reset
save v(emf) v(rfout)
ac lin 1 2.44g 2.44g
write switch_ac_b.raw v(emf) v(rfout)
* the edge, from the old state's operating point
alterparam late = 0
reset
save v(hg) v(lin) v(emf) v(rfout)
tran 5p 1.5u 0 $step_limit
write switch.raw v(hg) v(lin) v(emf) v(rfout)
.endc
.end
