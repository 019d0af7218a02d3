# Dapwing

Dapwing is a duty-cycled 2.4 GHz low-noise amplifier, delivered as hard IP on SKY130. It sits first
in the receive path of a low-power radio that sleeps between packets. Three stages give at least
14 dB of S21 at 2.44 GHz in high gain, the HG pin lowers the gain by 8 to 14 dB for strong signals,
the LIN pin selects a linear range for very strong signals and blockers, and the amplifier must be
ready within 1 us of EN rising. It may draw at most 2 uA asleep and 12 mW
awake. The Results section gives what the design achieves.

The trick that lets it wake quickly is the held bias. When EN falls, hold gates isolate the
bias-settling capacitors from the mirror and the current of each stage is cut by a series switch,
so the capacitors keep their operating-point voltages. A wake after a short sleep then only closes
switches, and a cold wake has to charge the capacitors from the 50 uA reference.

```
                          VDD1 ─L1─┐       VDD2 ─L2─┐        VDD3 ─L3─┐   (each joined to VDD on the die)
RFIN ─ Lg ─ G1 ┤Cin├ M1 ┐          │                │                 │
               Cex │    M2 ── D1 ──┴─┤Cc2├ M3 ── D2 ┴─┤Cc3├ M4 ── D3 ─┴─┤Cout├─ RFOUT
                   S1   │VCAS │        │     S2   │shunt │     S3
                   Ls   │   shunt      │    footer│(HG)  │    footer
                  GND   │   (LIN)      │          │      │
IREF ─ pdn ─ bias mirror ─ hold gates and settling caps ─ VB1, VB2, VB3, VCAS
EN ─── pdn (switches, footers, VCAS pull-down)      HG ─── bias (stage-two leg), gain switch
LIN ── linear-range switch (shunt from D1 to VDD1)
VSSI: stage one and the bias          VSS: stages two and three, the footers, pdn
```

Each stage's current is copied from the 50 uA reference by a mirror leg drawn as one finger of
that stage's RF device, with a replica of the stage's footer, so the stage currents track over
process, supply and temperature. In low gain the bias adds two leg units for stage two, which
cuts its current to about a third, and the gain switch puts a pair of res_high_po resistors across
L2.

Low gain still keeps stage one's full gain, so it is no more linear than high gain (IIP3 near
-20 dBm). The linear range is for strong signals and blockers. With LIN high, lna_lin_switch puts
about 46 ohm across the D1 tank (a 140 um PMOS in series with six res_high_po units, to VDD1),
which cuts stage one's gain by 17 to 19 dB and lifts IIP3 to about -5 dBm. The PMOS's drain sits
on D1, so with LIN low only its off capacitance (58 fF at tt) loads the tank, and Ct11 is sized
with it. LIN is independent of HG, so two pins give four states (see Pins). The cut was chosen on
the model at the two crossings where it binds before the cell was drawn (design notes, Model). The
PMOS carries 57 % of the shunt, so its process shift works against the resistor's.

Stage three has no tuning MIM. L3 and Cout tune D3, and Rq3 (about 2.5 kohm of res_high_po from D3
to VDD3) sets the resistance the output match transforms. That keeps D3's loaded Q near 2, so the
MIM corner and stage two's state, which reaches D3 through M4's Cgd, move the output match less.

The coils are off-chip parts, each modelled as an inductor with the series resistance that gives
Q = 8 at 2.44 GHz, and each value includes the bond wires at its ends. Each tank coil runs from its
drain pad to the tank's own VDD pad beside it, where the tank's MIM and de-Q resistor return too,
so the tank's current closes at its pad. Ls returns to the board ground (GND), not to VSS,
for the reason given under Pins.

| coil | value | where |
|---|---|---|
| Lg | 5.9 nH | RFIN to G1 |
| Ls | 0.95 nH | S1 to the board ground |
| L1 | 7.0 nH | D1 to VDD1 |
| L2 | 4.0 nH | D2 to VDD2 |
| L3 | 10.0 nH | D3 to VDD3 |

## Results

Every figure below is from the extracted layout: the benches simulate the C-only extraction of
every drawn leaf, with spice/lna_core.spice above them carrying the inter-cell wire loads and the
on-die straps, spice/dapwing_lna.spice carrying the bond wires and their coupling, and the EN, HG
and LIN buffers from the kit's extracted layout. The run is the sign-off run of commit ceeb711,
`signoff run signoff/dapwing.toml` inside `.ci/run` on a clean clone (runs in
build/signoff/dapwing), whose tt column `make tt` repeats. The model rows are from the model bench
of the same run, and the two-tone IIP3 of the linear range is from `make iip3` on the same circuits
(runs/iip3.csv, see IIP3 below).

The VB2 and VB3 hold PMOS devices in lna_pdn were widened to 24 um after that run (commits f190fc3
and dd9f0d4, see the datasheet's Range switching), and the long transient decks moved to the KLU
solver. On commit dd9f0d4 the standby bench read 0.16228 uA at ff_hot against 0.16221 uA, the power
bench gave the same 8.57 mW at tt, and the wake-up benches at ss_cold, the slowest corner, read
397.4, 402.4 and 397.0 ns in high gain, low gain and the linear range against 501.9, 419.3 and
567.7 ns (`signoff sim`, extracted leaves). The table below is still the run of commit ceeb711.

| figure | high gain | low gain | linear range | limit |
|---|---|---|---|---|
| S21 at 2.44 GHz | 21.0 dB | 9.7 dB | 1.3 dB | at least 14 dB (high gain), -3 to 12 dB (linear) |
| gain step | 11.2 dB | | | 8 to 14 dB |
| tone gain into the mixer input, settled | 21.4 dB | 10.1 dB | 1.9 dB | at least 14 dB (high gain) |
| noise figure at 2.44 GHz | 2.91 dB | | 13.3 dB (recorded) | at most 4.5 dB (high gain) |
| largest S11, 2.40 to 2.48 GHz | -19.7 dB | -20.0 dB | -18.0 dB | at most -8 dB |
| largest S22, 2.40 to 2.48 GHz | -13.6 dB | -18.6 dB | -15.0 dB (recorded) | at most -10 dB (the project's own rows) |
| smallest K, 0.1 to 10 GHz | 5.67 | 18.7 | 44.1 (lowest state 97.6) | above 1, and at least 1.5 in the linear and lowest states |
| largest \|Delta\|, 0.1 to 10 GHz | 0.992 | 0.992 | 0.992 | below 1 |
| wake-up, worst of three wakes | 399 ns | 409 ns | 422 ns | at most 1000 ns |
| ring-down 300 ns after a kick, smallest of D1 to D3 | 56.6 dB, the smallest of the four states (the linear range) | | | at least 20 dB (the project's own row) |
| power, reference included | 8.57 mW | | 8.57 mW | at most 12 mW |
| model S21 less the transistors' | 0.046 dB, the largest of the three ranges | | | at most 0.5 dB (every corner) |
| model NF less the transistors' | 0.021 dB | | | at most 0.05 dB (the project's own row) |
| IIP3 per tone, model | -19.8 dBm | -20.4 dBm | -3.8 dBm | at least -10 dBm (linear, the project's own row; low gain a stretch row) |
| IIP3 per tone, two-tone fit | | | -5.02 dBm | at least -10 dBm (linear) |

The corners, from the same run:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| S21, high gain (dB) | 20.98 | 18.00 | 21.78 | 20.10 | 24.71 |
| gain step (dB) | 11.24 | 11.32 | 10.71 | 11.58 | 11.18 |
| S21, linear range (dB) | 1.30 | -1.67 | 3.41 | 0.26 | 5.44 |
| S21, lowest state (dB) | -13.97 | -19.85 | -15.51 | -11.97 | -8.33 |
| noise figure, high gain (dB) | 2.91 | 3.94 | 2.32 | 3.37 | 1.99 |
| noise figure, linear range (dB) | 13.3 | 15.8 | 10.7 | 14.6 | 10.3 |
| largest S11, high gain (dB) | -19.7 | -20.1 | -20.4 | -14.5 | -13.8 |
| largest S11, low gain (dB) | -20.0 | -21.7 | -27.5 | -15.4 | -14.3 |
| largest S11, linear range (dB) | -18.0 | -22.2 | -22.9 | -14.7 | -12.9 |
| largest S22, high gain (dB) | -13.6 | -11.1 | -10.9 | -16.8 | -18.8 |
| largest S22, low gain (dB) | -18.6 | -11.0 | -11.8 | -10.9 | -10.6 |
| largest S22, linear range (dB) | -15.0 | -9.8 | -9.9 | -13.0 | -13.7 |
| smallest K, high gain | 5.67 | 7.78 | 5.36 | 5.60 | 3.55 |
| smallest K, low gain | 18.7 | 25.6 | 16.5 | 19.4 | 11.3 |
| smallest K, linear range and lowest state | 44.1, 97.6 | 60.8, 115 | 36.3, 119 | 47.1, 80.1 | 27.4, 70.8 |
| worst wake, high gain (ns) | 399 | 335 | 502 | 348 | 342 |
| worst wake, low gain (ns) | 409 | 337 | 419 | 355 | 350 |
| worst wake, linear range (ns) | 422 | 446 | 568 | 363 | 359 |
| tone gain, high gain (dB) | 21.4 | 17.9 | 21.6 | 21.0 | 25.2 |
| ring-down after the kick, all four states (dB) | 56.6 | 56.9 | 56.7 | 56.5 | 56.2 |
| IIP3 per tone, linear range, model (dBm) | -3.84 | -1.98 | -5.81 | -2.39 | -5.86 |
| IIP3 per tone, linear range, two-tone (dBm) | -5.02 | -4.72 (slope 2.35) | -6.58 | -5.61 (slope 2.28) | -7.02 |

The asleep current, judged at ff_hot, is 0.162 uA, the largest of the four states of HG and LIN
(0.080 uA with LIN low, as before). Over 20 fixed-seed mismatch samples at tt the run gives S21
from 19.66 to 21.95 dB, a gain step from 10.65 to 12.17 dB and power from 7.74 to 9.98 mW. The power with LIN high
is the high-gain power within 0.01 mW at every corner, because LIN moves no bias node. The stage
currents track within -23 to +24 % of typical, from `make currents` (runs/currents.md, the same
circuits):

| current (mA) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| stage one | 2.37 | 2.26 | 2.11 | 2.63 | 2.54 |
| stage two, high gain | 0.818 | 0.722 | 0.702 | 0.931 | 0.965 |
| stage three | 1.14 | 0.972 | 0.965 | 1.32 | 1.37 |
| bias, reference included | 0.431 | 0.379 | 0.334 | 0.475 | 0.462 |
| power (mW) | 8.57 | 7.02 | 6.65 | 10.6 | 10.6 |

Against the previous design (sign-off run of commit 5dfec5c), stage three lost its tuning MIM and
gained a de-Q resistor, and lna_lin_switch went onto D1 with Ct11 re-centred for its off
capacitance. S22 at the fast corners fell from -6.4 and -4.7 dB (high and low gain, ff_hot) and
-7.4 and -4.5 dB (ff_cold) to -16.8, -10.9, -18.8 and -10.6 dB, and low gain at tt from -9.7 to
-18.6 dB. The lower D3 Q cost 0.5 to 0.6 dB of S21 in high gain at tt, ss_hot and ss_cold (18.59 to 18.00 dB at ss_hot),
inside the 17.5 dB margin the output match was allowed. S11 improved at every corner (-12.0 to
-13.8 dB in high gain at ff_cold), K in high gain at ff_cold rose from 3.11 to 3.55, NF at ss_hot
stayed at 3.94 dB, and the gain step stays between 10.71 and 11.58 dB. The ring-down fell from
61.8 to 56.2 dB, because its smallest now comes from D1 in the linear and lowest states, where the
shunt loads the tank; in high and low gain D1 still rings down by 61.8 to 63.4 dB. The asleep
current rose from 0.080 to 0.162 uA at ff_hot, in the new state with LIN high.

Five corner crossings (`make crossings`, runs/crossings.md, the same circuits) ran the model and
every bench but the three wake-up benches: ss at 1.62 V and -40 C with res and cap low, ff at
1.62 V and 85 C with res and cap high, ff at 1.98 V and -40 C with res and cap high, and tt with
res and cap low and with them high. A second record (`make crossings CROSSING_BENCHES=wakeup_lin CROSSING_RECORD=crossings_wake`, runs/crossings_wake.md) ran wakeup_lin at the five crossings: its worst wake is 347 to 509 ns, the worst at ff, 1.98 V, -40 C with res and cap high. The high- and low-gain wake-up benches were not rerun at the crossings on these circuits; the last crossing record of them (commit 5167f38) gave a worst wake of 485 ns. Every locked row and every row of
the linear range is met there. The s22_hg row is missed at one crossing, ff, 1.98 V and -40 C with
res and cap high, with -8.94 dB, and signoff/pending lists it. Over these five the lowest S21 in
high gain is 18.81 dB (ss, 1.62 V, -40 C, res and cap low), the smallest gain step 9.83 dB (ff, 1.98 V, -40 C,
res and cap high), K in high gain at least 2.87, S21 in the linear range -0.57 to 8.19 dB and the
model's IIP3 in the linear range at least -6.80 dBm. Over 20 mismatch samples at the crossing
where the step is smallest (`make mismatch`, runs/mismatch.md) the step runs from 9.16 to
10.92 dB. At ss, 1.62 V and 85 C with res and cap low, which is not among them and has no record
in runs/, S21 in high gain, low gain and the linear range is lower than at any corner. High gain
comes nearer 14 dB, and the linear range falls below the -3 dB of its row. signoff/pending lists
that miss.

The flat extraction of the whole drawn core (`signoff run signoff/lna_core.toml` in the same CI
run, its own wiring in place of the estimates) gives S21 of 20.6, 17.3 and 24.8 dB at tt, ss_hot and
ff_cold. That extraction has no inductance, so it joins every VDD pin and both ground pins with
ideal metal. The sign-off rows are judged with the straps, which the drawing has.

The datasheet, doc/datasheet.md, gives the same figures to a radio designer, with the pins, their
timing, the board parts, plots and the limits of what was simulated.

## Model

dapwing/model.py is a small-signal and third-order model of the amplifier, and the `model` bench
(dapwing/modelbench.py) fits it at each corner from block runs on the same extracted leaves as every
other bench. Each stage is measured with its real neighbours in place (benches/model_blocks.spice
brings G1 and the three drains out of dapwing_lna and adds AC shorts and test currents there):

| part | block run | model |
|---|---|---|
| input network | port drive, 2.38 to 2.50 GHz | V(G1)/V(emf) = Z_in / (R_s + Z_Lg + Z_in), with Lg's impedance and the core's input impedance |
| stage gain | drain shorted (short-circuit current), then a test current into the drain with the stage's input shorted | A = g_m Z_tank, where the drain impedance is fitted as the coil at Q = 8 in parallel with C and R_p |
| output section | the stage-three test current | Cout and its series loss into 50 ohm |
| noise | one .noise run, grouped by block | Friis with each stage's noise factor and available gain, Lg's loss first |
| wake-up | VB1, VB2, VB3 and VCASH held through 1 ohm at about 20 DC points from above their operating points to 0 V, with the net current into the node, the other held nodes and the gain at each, and each node's admittance at 10 kHz and 100 MHz | each node charged from 0 V by its own net current, C dv/dt = I(v), which slews at the leg's current and settles with C/g near the operating point; its stage's gate lags by the difference of the two nodes' Elmore delays from IREF, and the wake ends when the nodes' gain costs, added, stay under 1 dB |
| compression | 20 ns single tones at two amplitudes, with the stage's drain shorted | each transconductance's a3/a1, cascaded as 1/A^2 = sum of A_before^2 / A_IIP3^2 at each stage's input, referred to the 50 ohm source |

S21 is then 2 V(G1)/V(emf) times the three stage gains times the output section. The bench runs
the same block runs in the three ranges (high gain, low gain and the linear range), and also the
whole chain as the sparam bench drives it, and s21_err_db is the largest difference of the three
ranges. The chain's S21 in high gain equals the sparam bench's at every corner. The noise model
splits F into the input network (Lg and the G1 bond) and the three stages, each with its own
devices' and bond wires' noise from the noise run, and nf_err_db is its difference from the
transistors. These figures are from the model bench of the sign-off run of commit ceeb711, on the
extracted leaves, and the transistor columns from the same run:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| S21 high gain, sparam bench (dB) | 20.98 | 18.00 | 21.78 | 20.10 | 24.71 |
| S21 high gain, whole chain in the model bench (dB) | 20.98 | 18.00 | 21.78 | 20.10 | 24.71 |
| S21 high gain, model (dB) | 21.02 | 18.03 | 21.82 | 20.14 | 24.78 |
| S21 low gain, whole chain (dB) | 9.74 | 6.68 | 11.08 | 8.52 | 13.53 |
| S21 low gain, model (dB) | 9.73 | 6.68 | 11.07 | 8.50 | 13.49 |
| S21 linear range, whole chain (dB) | 1.30 | -1.67 | 3.41 | 0.26 | 5.44 |
| S21 linear range, model (dB) | 1.34 | -1.72 | 3.39 | 0.34 | 5.51 |
| s21_err_db, at most 0.5 dB (dB) | 0.046 | 0.044 | 0.036 | 0.085 | 0.068 |
| NF high gain, transistors (dB) | 2.91 | 3.94 | 2.32 | 3.37 | 1.99 |
| NF high gain, model (dB) | 2.89 | 3.92 | 2.31 | 3.35 | 1.97 |
| nf_err_db, at most 0.05 dB (dB) | 0.021 | 0.017 | 0.015 | 0.021 | 0.025 |
| IIP3 linear range, model (dBm) | -3.84 | -1.98 | -5.81 | -2.39 | -5.86 |
| D1, D2 and D3 tank centres, high gain (GHz) | 2.51, 2.75, 2.45 | 2.42, 2.62, 2.32 | 2.41, 2.64, 2.33 | 2.62, 2.85, 2.58 | 2.60, 2.87, 2.59 |
| wake-up, model, high and low gain (ns) | 316, 320 | 415, 418 | 462, 506 | 242, 244 | 240, 246 |
| worst wake, transistors, high and low gain (ns) | 399, 409 | 335, 337 | 502, 419 | 348, 355 | 342, 350 |
| coupled wake-up, model, high and low gain (ns) | 453, 455 | 525, 529 | 634, 660 | 366, 367 | 373, 375 |

D2 sits above the band on purpose, which keeps stage two's high-gain gain, and with it the gain
step, lower at the corners where the tanks stage one shares with both ranges move (see the design
notes). D3 has no tuning MIM and a low loaded Q, so its fitted centre matters less than D1's and
D2's. The tank centres are Magic's, and a copy without the MIM overlap puts each about 35 MHz
higher (see Layout).

The wake-up model follows each held node as it charges from 0 V at the current its circuit pushes
into it, which the model bench reads at DC points with the node held, and ends with the node's
small-signal constant near its operating point. It lies within 25 % of the transistors' worst wake at tt, ss_hot and ss_cold in both ranges (-21, +24 and -8 % in high gain), and is about 30 % short at ff_hot and ff_cold, which `make wakemodel` (runs/wakemodel.md) records as failed and signoff/pending lists. At the fast corners VB1
overshoots above 1 V while the cascode leg's VCASM is still low, and its gate settles back through
Rb1, which no held DC point shows. The coupled variant shifts VB1 by what the held-VCASH points give
it, so it is printed and not judged. The power-up wake at ss_cold is set by VB3, which the supply
ramp lifts through Cc3 and which falls back through its weak hold gate. The model starts from 0 V
only, because no DC or AC run gives the ramp's state. The three forms tried are in the design
notes. The wake-up model covers high and low gain; LIN moves no held node, so the linear range
wakes as high gain does.

### IIP3

The model's IIP3 sits beside the two-tone IIP3 that `make iip3` records. That target runs two equal
tones at 2.440 and 2.441 GHz from 50 ohm into the mixer-input load at three levels per range on the
extracted leaves, and reads the tones by FFT over two whole 1 us beat periods. The recorded figure
is the fit of slope-1 and slope-3 lines over the three levels, and in the linear range the fit must
also reach -10 dBm. The linear range runs -22 to -32 dBm per tone, high gain -40 to -50 dBm and low
gain -45 to -55 dBm.

The linear range was run on the present circuits (runs/iip3.csv). Every fit reaches -10 dBm, the
lowest -7.02 dBm at ff_cold. At ss_hot and ff_hot (marked *) the IM3 slope over the three levels is
2.35 and 2.28, outside 2.7 to 3.3, because the lowest level's IM3 sits on a floor (-84.0 and -80.2
dBm at the output), as in high gain at the same two corners. Those two fits are marked failed and
signoff/pending lists them. Read one level at a time, their two upper levels give -3.6 and -3.8 dBm
at ss_hot and -4.3 and -4.8 dBm at ff_hot. Figures in dBm per tone, the model from the sign-off run
of commit ceeb711:

| range | figure (dBm) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| linear | two-tone | -5.02 | -4.72 * | -6.58 | -5.61 * | -7.02 |
| linear | model | -3.84 | -1.98 | -5.81 | -2.39 | -5.86 |
| linear | model less two-tone | +1.18 | +2.74 | +0.77 | +3.22 | +1.16 |

![Two tones in the linear range at its worst corner](doc/iip3_lin.png)

The cut sits at D1, so stage one sees the full input while stage two sees 17 to 19 dB less, and
stage one's own intercept (about +0.5 dBm at tt) becomes one of three near-equal terms with stages
two and three (design notes, Model). The model is 0.8 to 3.2 dB above the two tones. It measures
each transconductance with its drain shorted and leaves out the shunt PMOS's own triode distortion,
which the two-tone runs include, and the floor at ss_hot and ff_hot pulls those two fits down.

High and low gain were not rerun with two tones on the present stage three and switch. Their last
record, runs/iip3_hg_lg.csv, is from the circuits of commit 5dfec5c (stage three with its tuning
MIM, no linear-range switch), in a clone of commit 012b408 whose circuits and two-tone benches were
the same. There the fits gave, in dBm per tone:

| range | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| high gain | two-tone, commit 5dfec5c's circuits | -20.08 | -18.92 * | -20.26 | -21.86 * | -23.91 |
| low gain | two-tone, commit 5dfec5c's circuits | -20.77 | -19.77 | -22.20 | -19.21 | -22.60 |
| high gain | model, present circuits | -19.76 | -18.13 | -21.21 | -18.92 | -22.40 |
| low gain | model, present circuits | -20.43 | -19.60 | -22.19 | -19.16 | -22.17 |

In high gain at ss_hot and ff_hot (marked *) the IM3 slope over the three levels was 2.20 and 2.02,
outside the 2.7 to 3.3 that the record accepts, so those two fits are marked failed and
signoff/pending lists them. At both corners the two upper levels agree with each other (-17.5 and
-17.8 dBm at ss_hot, -19.9 and -20.9 dBm at ff_hot per level), and the IM3 of the lowest level sits
7 to 8 dB above the slope-3 line. A ladder of products at every odd order sets that floor. We
probed the held and switched nodes at the beat, and none holds it (design notes, Two-tone runs).
The ladder is already at G1 and grows against the tone through stages one and two. Halving the
step limit, and 100 times tighter tolerances, move it by under 0.8 dB. Its cause is not found.

The stretch row iip3_lg_stretch asks for -10 dBm in low gain, and the model gives -19.2 to -22.2
dBm, so it is missed. Stage two's transconductance sets it. Stage one keeps its full gain in both
ranges, so D1 sees about 23 times the incident wave at tt, and stage two's intercept of 0.64 V at D1
refers to about -21 dBm at the input. Reaching -10 dBm would need 2.3 V at D1, beyond the supply.
The linear range serves strong signals instead.

## Layout

The core is drawn in Magic by one script, layout/lna_core.tcl, from the kit's device generators
(`make layout` writes the cells and build/layout/lna_core.gds). It is 479.4 x 243.0 um, or
0.117 mm2, without the coils. The picture is drawn from that GDS by `make picture`
(layout/picture.py with KLayout's Python module).

![lna_core](doc/lna_core.png)

The signal runs left to right along the bottom edge, which faces the coils. The left edge holds
VSSI, G1 and S1 from top to bottom, the bottom edge D1, VDD1, D2, VDD2, VDD3 and D3 from left to
right, the right edge RFOUT, VSS and VDD from bottom to top, and the top edge HG, LIN, EN and IREF.
lna_lin_switch sits between the D1 and VDD1 pins, so the shunt's current closes at stage one's
own tank pad, and VDD1's pin is a 53 um met3 bar along the bottom edge with its bond at the end
beside D1. LIN's 215 um line reaches only the switch's inverter gates, so a 2 um NMOS held off,
drain and source on LIN, gives it the diffusion the antenna rule needs. The bias sits above stage one,
whose mirror ratio matters most, and lna_pdn with its MIM arrays sits above stages two and three,
with the footers Mf2 and Mf3 and their bypass right above M3 and M4.

Each tank VDD pin sits beside its drain pin and is joined on the die to its stage's tuning MIM and
de-Q resistor, and through a riser to the met4 VDD bus (3 um wide) that runs above the stages to
the VDD pin. lna_pdn's damped supply bypass joins that bus between stage two and stage three. The
VSS pin is at stage three, where stage three, the footers and stage two return on one met5 bus.
Stage one and the bias meet on a met5 junction above stage one, which reaches the VSSI pin on
140 um of 6 um met5 and the VSS pin on a strap of its own, about 380 um of 2.5 um met5. The C-only
extraction shows every VDD pin as one net and both ground pins as one net, because the metal and
the substrate join them, so spice/lna_core.spice carries the inductance of each riser, bus
segment and strap, each Grover's formula for a flat bar of its drawn length and width:

| path | drawn | inductance |
|---|---|---|
| VDD1 to the bus | 106 um up stage one, 2 to 6 um wide, and 46 um of 3 um met3 | 0.129 nH |
| VDD2 to stage two's riser | 51 um of 6 um met3 | 0.033 nH |
| VDD3 to stage three's riser | 46 um of 7 to 8 um met5 | 0.026 nH |
| bus, stage one to stage two to the gain switch | 94 and 85 um | 0.081 and 0.073 nH |
| bus, gain switch to lna_pdn to stage three to VDD | 28, 75 and 23 um | 0.018, 0.062 and 0.014 nH |
| VSSI to the input ground junction | 140 um of 6 um met5 | 0.12 nH |
| input ground junction to VSS | 380 um of 2.5 um met5 | 0.44 nH |

The substrate path between the ground pins is left out, because it is resistive and lies in
parallel with the strap. Mutual inductance between the segments is left out too.

Every bench simulates the C-only extraction of every leaf (signoff/dapwing.toml), with
spice/lna_core.spice above them carrying the inter-cell wire loads as drawn (the flat extraction
of lna_core less the leaves' own). signoff/lna_core.toml checks DRC (Magic and KLayout) and LVS
of the seven leaves and of lna_core, and S21 in high gain on the flat extraction of the whole core.

`make layout` also writes the core's abstract, build/lef/lna_core.lef, with Magic's `lef write
-hide` (layout/lef.tcl). Each pin is on its own metal and the rest of the cell is one obstruction
per layer. signoff/lna_core.toml names it, so its lef check judges the size, the pins and the
cover against the layout. The LEF is built, not kept in the repository.

signoff runs no antenna rules, so `make antenna` runs the kit's rules on lna_core through Magic's
`antennacheck` (layout/antenna.tcl), and CI runs it after `make layout`. The kit's own script,
check_antenna.py, cannot be used as it is: Magic reports each violation only as feedback unless
the check's debug flag is set, and the script reads only Magic's output, so it passed a probe gate
on 200 um of bare metal1 (an antenna ratio of about 2300 against 400). layout/antenna.tcl sets the
flag, and dapwing/antenna.py fails on any violation, on an error, on a line it does not know and
on a log that does not finish. lna_core has no violation, in about 2.5 s.

### MIM overlap

Magic's rules for the kit count the met3-to-met4 overlap under each MIM's top plate
(84.03 aF/um2) as wiring between the two plates, on top of the MIM device, because the MIM plane is
ordered after metal5 and shields nothing. Each MIM therefore reads about 4.2 % high in every bench,
2.5 pF over the core, 1.2 pF of it on VCASH. `make mimfix` (runs/mimfix.md, dapwing/mimfix.py)
runs the sparam and noise benches and the model bench's tank fits at tt and ss_hot on signoff's
extracted netlist as it is and on a copy with that capacitance taken off between each MIM's plates.
signoff would not take the corrected leaves as an `extracted` netlist, because the overlap alone
is more than half of the wiring capacitance of lna_stage1 and lna_pdn, so the copy is made inside
command benches, and their uncorrected runs must equal signoff's own.

On the tank MIMs of the previous design (Ct11, Ct21 and Ct31 of 14.2, 17.5 and 6.85 um) the
corrected copy put D1, D2 and D3 33 to 45 MHz higher at tt and gave 0.49 dB less S21 in high gain,
and S11 and S22 moved by 1.5 to 3.8 dB. The tanks were therefore re-centred on the corrected copy:
Ct11, Ct21 and Ct31 are now 14.47, 17.85 and 7.36 um, which put the corrected copy's tanks at
2.531, 2.789 and 2.587 GHz at tt, where Magic's extraction had them before. On these sizes the
corrected copy still differs from Magic's extraction (runs/mimfix.md): S21 in high gain by
-0.34 dB at tt and +0.08 dB at ss_hot, S11 by up to +1.9 dB, S22 by -2.3 to +4.7 dB, and NF by at
most 0.05 dB. The sign-off rows are judged on Magic's extraction, where the tanks now sit 33 to
44 MHz lower than on the corrected copy.

## Pins

| pin | direction | use |
|---|---|---|
| RFIN | input | 50 ohm RF input, through Lg |
| RFOUT | output | 50 ohm RF output, DC-blocked, on its own 0.3 nH bond |
| EN | input | 1 awake, 0 asleep (CMOS levels from a kit buffer) |
| HG | input | 1 high gain, 0 low gain |
| LIN | input | 1 linear range for strong signals (the D1 shunt on), independent of HG |
| IREF | input | 50 uA reference current, sunk to VSS |
| VDD | supply | 1.62 to 1.98 V, bonded to the board's supply |
| VDD1, VDD2, VDD3 | supply | each tank's return, where its coil lands (joined to VDD on the die) |
| VSS | ground | stages two and three, bonded to the board ground |
| VSSI | ground | stage one and the bias, bonded to the board ground on its own bond |
| GND | ground | board ground, where Ls returns on its own path (the drawn core's S1 pin carries Ls) |

The reference may be switched off while EN is low, because the IP then holds the IREF pin low,
so at EN the reference first recharges the pin and whatever is on it. It must be on and settled at
50 uA at least 200 ns before EN rises, which is the lead time the wake-up benches use. The
warm-wake figures in the datasheet's Timing section are for a reference that puts no capacitance
on IREF. Capacitance there, such as a real reference's output and its wire, makes the warm wake
longer than those figures.

Every bench bonds each pad with 0.3 nH and 0.06 ohm (0.2 ohm per nH for the skin loss), couples
neighbouring bonds on one edge with k = 0.4, and feeds the board's supply through 1 nH and 0.2 ohm
from the regulator. Each coil's value includes its own bond wires. Ls must return to the board
ground on its own path: with Ls returned to the VSS pad instead, K in high gain falls to 0.27 at
ff_cold (the ls_return fault). The record of the returns (`make vss`, runs/vss.md, extracted
leaves) sweeps both ground bonds from 0.1 to 0.5 nH at ff_cold and at the crossing ff, 1.98 V and
-40 C with res and cap high; its figures are given in the datasheet's Board section.

| EN | LIN | HG | state | S21 at tt |
|---|---|---|---|---|
| 1 | 0 | 1 | high gain, stage two at 0.82 mA and both shunts off | 20.98 dB |
| 1 | 0 | 0 | low gain, stage two at 0.31 mA and the D2 shunt on | 9.74 dB |
| 1 | 1 | 1 | linear range, the D1 shunt on and stage two at 0.82 mA | 1.30 dB |
| 1 | 1 | 0 | lowest gain, both shunts on and stage two at 0.31 mA | -13.97 dB |
| 0 | either | either | asleep, IREF held low, M2's gate at ground, footers open, bias caps held | |

The stage-two currents are at tt on the extracted leaves: high gain from `make currents`, low gain
from the power bench run once with HG held low (a copy of the deck, not kept). S21 is from the
sparam bench at tt (the sign-off run of commit ceeb711, see Results). LIN moves no bias node, so the linear range draws the high-gain
power (8.57 mW at tt).

## Building and running

The project needs the tools of the chip machine (ngspice, xschem, Magic, the SKY130 PDK under
PDK_ROOT) and `signoff`, the project's sign-off command. The Python packages listed in
pyproject.toml are installed by the make targets.

```
make tt      # netlists and layout, then every bench and the model at the typical corner, and their table
make test    # the measurement code's tests
```

`make signoff` runs `signoff run` on signoff/dapwing.toml (every locked row, on the extracted
leaves) and on signoff/lna_core.toml (DRC, LVS and S21 of the drawn core), which CI runs on every
landing with `.ci/run`. The last line of each is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is in signoff/pending.

These targets run outside CI and write their tables into runs/, with the command, the date and its
exit status, failed rows too:

| target | what it runs | record |
|---|---|---|
| `make currents` | the power bench at the five corners, with each stage's current | runs/currents.md |
| `make mismatch` | the sparam bench at the crossing ff, 1.98 V, -40 C with res and cap high over 20 mismatch samples | runs/mismatch.md |
| `make crossings` | every bench and the model at the five corner crossings (runs/crossings.toml); CROSSING_BENCHES and CROSSING_RECORD split it | runs/crossings.md |
| `make vss` | the sparam and kick benches at ff_cold and ff_cold_rchigh against the ground bonds (0.1 to 0.5 nH), and with L1 returned to the board's supply | runs/vss.md |
| `make iip3` | two-tone transients at every corner in the three ranges (runs/iip3.toml); IIP3_BENCHES picks ranges | runs/iip3.csv |
| `make iip3plot` | the datasheet's two-tone plot of the linear range at its worst corner, doc/iip3_lin.png, from `make iip3`'s runs | |
| `make touchstone` | the sparam bench at every corner, written as .s2p files of the four states into build/touchstone | |
| `make plots` | the datasheet's plots in doc/ from a sign-off run's raw files (RUN=folder) | |
| `make picture` | the core's picture, doc/lna_core.png, from the built GDS | |
| `make mimfix` | the sparam and noise benches and the tank fits at tt and ss_hot, on Magic's extraction and on a copy less the MIM overlap (runs/mimfix.toml) | runs/mimfix.md |
| `make holdtime` | a 10 ms sleep at three values of gmin, then one wake from each sleep's held nodes, at tt and ff_hot in both ranges, with the wake-up benches beside them (runs/holdtime.toml) | runs/holdtime.md, doc/wake_sleep.png |
| `make wakemodel` | the model's wake-up against the worst wake of the wake-up benches, from a sign-off run (MODEL_RUN and WAKE_RUN folders) | runs/wakemodel.md |
| `make switching` | the awake edges the switch row leaves out (34, 43, 24, 42, 14, 41, 23, 32) and the two wakes after HG changed in sleep, at SWITCH_CORNERS (the five corners by default) | runs/switching.md |

## Benches

Every bench is an ngspice deck in benches/ that includes benches/board.spice. The board feeds its
supply at the die through 1 nH and 0.2 ohm, the IP's own bond wires (in dapwing_lna) carry every pad
to that supply or to the board ground, Ls returns straight to the board ground, and the board drives
EN, HG and LIN from sky130_fd_sc_hd__buf_2 buffers on the same supply, and sources the
50 uA reference from the supply so that it ramps with it. The measurement code is the Python
package `dapwing`, which reads the binary raw files each deck writes.

| bench | what it runs | figures |
|---|---|---|
| sparam | AC with each 50 ohm port driven in turn, 2.40 to 2.48 GHz and 0.1 to 10 GHz, in the four states (hg, lg, lin and lowest) | s21_hg_db, s21_lg_db, gain_step_db, and s11_, s22_, k_ and delta_ of each state, s21_lin_db and s21_lowest_db |
| noise | .noise at 2.44 GHz in high gain and in the linear range with noiseless port resistors, F referred to 290 K | nf_hg_db, nf_lin_db (recorded), and f_added_BLOCK for each block's share of F - 1 in high gain |
| wakeup_hg, wakeup_lg, wakeup_lin | -40 dBm tone into the mixer input (50 ohm and 0.15 pF) around a long-sleep wake with the held nodes started at 0 V, a warm wake after 2 us asleep, and a wake after a supply ramp, in high gain, low gain and the linear range | wake_ns, gain_db, and each wake's own figures |
| standby | a wake, then EN low and the reference off, mean current over four 5 us windows with LIN low and HG low then high, then LIN high and HG high then low | i_vdd_ua, the largest, and each window's |
| power | EN and HG high, no tone, supply power once settled with LIN low and then high, and each stage's current in its drain coil | p_hg_mw, p_lin_mw, i_stage1_ma, i_stage2_ma, i_stage3_ma, i_bias_ma |
| model | a command bench: the block runs, the fit and the cascade of the Model section, and the whole chain, in the three ranges | s21_err_db, nf_err_db, iip3_hg_dbm, iip3_lg_dbm, iip3_lin_dbm, chain and model S21, model NF and wake-up, and the fitted parts |
| kick | EN high from the DC point, no tone, a 200 uA step with a 50 ps edge into RFIN, 300 ns after it, in each of the four states | ringdown_db, the smallest, and each drain's own fall as ringdown_STATE_NODE_db |
| switch | one awake HG or LIN edge per run (parameter edge = 10 a + b from state a to b, states 1 hg, 2 lg, 3 lin, 4 lowest, plus 100 for a -25 dBm tone), S21 at 2.44 GHz in both states, then 1.5 us from the old state's operating point with the pin edge at 300 ns, at a 40 ps step limit (20 ps for an edge into or out of the lowest state); the row runs edges 12, 21, 13, 31 and 112 | switch_ns, settled, step_db, expected_step_db, gain_before_db, gain_after_db, tone_dbm, each moving pin's edge |
| wake_change | awake in one state from its operating point, EN low, HG moved halfway through 2 us asleep, then a wake with a -40 dBm tone, 1.05 us awake (runs/switching.toml) | wake_ns, gain_db |
| sleep, sleep_tenth, sleep_default | awake from the DC point, then EN low and the reference off for 10 ms, no tone, at gmin 1e-15, 1e-16 and 1e-12 S (runs/holdtime.toml) | each held node awake and 0.15, 1 and 10 ms after EN fell |
| wakeup_held | the wake-up deck's tone and load around one wake, with the held nodes started by `.ic` from a sleep run (runs/holdtime.toml) | wake_ns, gain_db |

The switching time is counted from the pin's half-swing edge after its buffer to the last instant
the output envelope lies outside 1 dB of its new final, the mean over the last 100 ns. The edge must
move the settled envelope by the step between the deck's own S21 runs in the two states, within
1 dB at -40 dBm and by at least half of it at -25 dBm, so a switch that does nothing fails. An edge
still moving toward its new state at the end reads the whole run after the edge, a lower bound, and
one moving the wrong way is refused. Over the five corners (`signoff sim signoff/dapwing.toml switch`
on commit dd9f0d4, extracted leaves) every edge of the row settles in 2.2 to 97.6 ns; the slowest is the
step down from high gain at ss_cold (see the datasheet's Range switching).

The wake time is the last instant the output envelope lies outside 1 dB of its final value, where
final is the mean over the last 100 ns of a 2 us awake interval. The measurement refuses a wake whose
final is less than 20 dB above the envelope just before EN rose, two finals of one bench more than
0.5 dB apart, and a final that still moved by more than 0.1 dB over its last 500 ns.

The kick row asks the RF ringing at D1, D2 and D3 to fall by at least 20 dB within 300 ns of the
kick, because Rollet K from 50 ohm ports cannot see a loop that is unstable inside. Each drain's
envelope is its voltage less the mean before the kick, high-passed at 100 MHz to remove the slow
bias move, then the magnitude of the analytic signal averaged over 1 ns. The fall compares the
largest envelope in the 20 ns after the kick with the largest in the 10 ns from kick + 300 ns, so
an oscillation that grows reads negative. The level at 300 ns is never taken below the envelope 5
to 14 ns before the kick, and the measurement refuses a node whose peak is less than 40 dB above
that floor, so a pass cannot come from the simulator's numerical noise. A run without a kick, or
one that ends less than 320 ns after it, fails.

## Files

| folder | contents |
|---|---|
| xschem/ | the seven leaf cells (lna_stage1, lna_stage2, lna_stage3, lna_gain_switch, lna_lin_switch, lna_bias, lna_pdn) |
| spice/ | lna_core (the cells wired, with the inter-cell wire loads and the on-die straps), dapwing_lna (the core, its bond wires with their coupling, and its coils, with the board ground GND for Ls), the coil model |
| layout/ | the Magic script that draws the core, the antenna and LEF scripts, and the script that draws its picture |
| benches/ | the ngspice decks and the board around the IP |
| dapwing/ | measurement code, the model (model.py) and its bench (modelbench.py) |
| tests/ | tests of the measurement code, with their decks in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| runs/ | the records of the runs outside CI, and the configurations of the crossing corners, the returns, the MIM overlap, the hold time and the two tones |
| doc/ | the datasheet and its plots, design notes, the design review table, bench run times and the layout picture |
