# Dapwing datasheet

Dapwing is a 2.4 GHz low-noise amplifier for the front of a low-power radio that sleeps between
packets. It is hard IP on SKY130, a drawn core of 0.108 mm2 with five off-chip coils. Three tuned
stages give 21.5 dB of S21 at 2.44 GHz in high gain, and the HG pin drops the gain by about 11.4 dB
for strong signals. Awake it takes 8.6 mW at the typical corner, and asleep it draws under 0.1 uA
even at the leakiest corner. It is ready about 400 ns after EN rises, or about 40 ns after a short
sleep. The input IIP3 at the typical corner is about -20 dBm in both ranges (model). These figures
are simulated on the extracted layout with every pad's bond wire (runs A, B and E under Electrical
characteristics).

The fast wake comes from a held bias. When EN falls, hold gates isolate the bias-settling
capacitors from the mirror and a series switch cuts each stage's current, so the capacitors keep
their operating-point voltages while the amplifier sleeps. A wake after a short sleep only closes
switches. A wake after a long sleep or a power-up has to charge those capacitors from the 50 uA
reference, which takes longer but still stays well inside 1 us.

## Block diagram

```
                         VDD1 ──────┐          VDD2 ──────┐          VDD3 ──────┐  tank VDD pads
                                    L1                    L2                    L3    off-chip coils
                                    │                     │                     │
RFIN ── Lg ── G1 ─┤Cin├─ stage 1 ── D1 ─┤Cc2├─ stage 2 ── D2 ─┤Cc3├─ stage 3 ── D3 ─┤Cout├── RFOUT
                         (cascode)                │       │             │
              S1 ── Ls ── GND                  footer   gain         footer
                                                        switch

IREF ── power-down switch ── bias mirror ── hold gates, settling caps ── VB1, VB2, VB3, VCAS
EN ──── power-down: IREF switch, hold gates, footers, cascode pull-down
HG ──── bias (stage-two current) and gain switch
LIN ─── linear-range switch, a shunt from D1 to VDD1
```

Stage one is an inductively degenerated cascode that sets the input match and most of the noise
figure. Stages two and three are common-source stages with LC tanks on their drains, and L3 with
the on-chip Cout forms the L-section that matches the output to 50 ohm. Stage three's tank has no
MIM of its own, and a 2.5 kohm de-Q resistor keeps its loaded Q near 2, so the output match holds
over the corners. Each stage's current is
copied from IREF by a mirror leg drawn as one finger of that stage's RF device, so the currents
track over process, supply and temperature.

In low gain the bias cuts stage two's current to about a third, and the gain switch puts a pair of
res_high_po resistors across the D2 tank through a PMOS. Stage one keeps its full gain in both
ranges, so the input match barely changes with HG.

Because stage one keeps its full gain, low gain is no more linear than high gain. For strong
signals and blockers the LIN pin puts about 46 ohm across the D1 tank (a PMOS in series with
res_high_po resistors), which cuts the gain ahead of stage two by 17 to 19 dB and raises the input
IIP3 to about -5 dBm. LIN works with either level of HG, so there are four awake states.

## Pins

The core has sixteen pins, each a labelled metal rectangle on its edge. Positions are in um from
the lower left corner of the 479.4 x 243.0 um core, as the core's LEF (`make layout`,
build/lef/lna_core.lef) gives them.

| pin | type | edge, layer, position | use |
|---|---|---|---|
| VSSI | ground | left, met5, y 76.0 to 82.0 | ground of stage one and the bias |
| G1 | RF input | left, met4, y 63.4 to 67.4 | gate of stage one through the on-chip Cin, fed from RFIN through Lg |
| S1 | RF | left, met3, y 9.5 to 15.5 | source of stage one, to the board ground through Ls |
| D1 | RF | bottom, met4, x 155.0 to 161.0 | stage-one drain, to VDD1 through L1 |
| VDD1 | supply | bottom, met3, x 164.3 to 217.3 | stage one's tank return, where L1 lands (bond at the left end, beside D1) |
| D2 | RF | bottom, met4, x 271.2 to 276.2 | stage-two drain, to VDD2 through L2 |
| VDD2 | supply | bottom, met3, x 279.2 to 285.2 | stage two's tank return, where L2 lands |
| VDD3 | supply | bottom, met5, x 442.0 to 450.0 | stage three's tank return, where L3 lands |
| D3 | RF | bottom, met4, x 452.0 to 475.7 | stage-three drain, to VDD3 through L3 |
| RFOUT | RF output | right, met3, y 16.1 to 20.1 | 50 ohm output, DC-blocked by Cout |
| VSS | ground | right, met5, y 39.4 to 46.5 | ground of stages two and three, the footers and the power-down cell |
| VDD | supply | right, met4, y 47.0 to 50.0 | 1.62 to 1.98 V |
| HG | digital input | top, met2, x 183.0 to 184.2 | 1 high gain, 0 low gain |
| LIN | digital input | top, met3, x 215.5 to 216.5 | 1 linear range, 0 normal |
| EN | digital input | top, met3, x 240.0 to 242.0 | 1 awake, 0 asleep |
| IREF | analog input | top, met3, x 255.3 to 257.3 | 50 uA reference current, sunk to VSS |

VDD1, VDD2 and VDD3 are joined to VDD on the die, and VSSI to VSS by metal and the substrate, but
each must be bonded on its own. Each tank's coil lands on its own VDD pad, so the tank's current
closes there and does not cross another stage's return.

RFIN is the board node ahead of Lg, and it carries no DC because Cin blocks it on chip. GND is the
board ground where Ls returns. Ls must return there on its own path and never through VSS. When
Ls shared the VSS connection, the output current bounced the input's ground and the amplifier
oscillated in high gain.

| EN | LIN | HG | state | S21 at 2.44 GHz, tt |
|---|---|---|---|---|
| 1 | 0 | 1 | high gain, stage two at 0.82 mA, both shunts off | 21.0 dB |
| 1 | 0 | 0 | low gain, stage two at about a third of that, the D2 shunt on | 9.7 dB |
| 1 | 1 | 1 | linear range, the D1 shunt on, stage two at 0.82 mA | 1.3 dB |
| 1 | 1 | 0 | lowest gain, both shunts on | -14.0 dB |
| 0 | either | either | asleep, IREF held low, stage currents cut, bias capacitors held | |

EN, HG and LIN take CMOS levels on the VDD supply. In every testbench they are driven by the kit's
sky130_fd_sc_hd__buf_2 on the same supply with 100 ps input edges. LIN moves no bias node, so the
linear range draws the same supply current as high gain. S21 in this table is from run A (see
Electrical characteristics).

## Timing

The reference must be on and settled at 50 uA at least 200 ns before EN rises. It may be switched
off while EN is low, because the IP then holds the IREF pin low itself. The wake time is counted
from EN rising until the envelope of a -40 dBm tone at 2.44 GHz stays within 1 dB of its final
value at the output. Three kinds of wake were simulated:

| wake | state before EN rises | high gain (ns) | low gain (ns) |
|---|---|---|---|
| long sleep | held bias nodes leaked to 0 V | 336 to 401 | 338 to 417 |
| power-up | VDD ramped from 0 V over 0.5 us with EN low, EN rising 0.8 us after the ramp | 335 to 487 | 337 to 409 |
| warm | 2 us asleep | 26 to 39 | 30 to 145 |

The ranges run over the five corners of the sign-off run of commit 5dfec5c on the extracted
leaves. The slowest wake is the power-up wake at ss_cold in high gain, shown below from the same
run. HG was held steady during every wake, and switching HG while awake has not been simulated.

![Wake-up envelope at ss_cold](wakeup_ss_cold.png)

A warm wake is short only while the held nodes keep their charge, and they leak while the
amplifier sleeps. The hold-time record (`make holdtime`, runs/holdtime.md, extracted leaves, on the
design before the tank MIMs were re-centred) sleeps with the reference off for 10 ms at tt and at
ff_hot, where leakage is largest, and then wakes from the held voltages after 0.15, 1 and 10 ms.
Times are in ns:

| sleep before EN rises | tt, high gain | tt, low gain | ff_hot, high gain | ff_hot, low gain |
|---|---|---|---|---|
| 2 us | 33 | 38 | 35 | 38 |
| 0.15 ms | 43 | 47 | 43 | 45 |
| 1 ms | 43 | 47 | 52 | 53 |
| 10 ms | 44 | 48 | 116 | 116 |
| long sleep, from 0 V | 403 | 410 | 355 | 358 |

At ff_hot VB2 falls from 0.97 to 0.77 V and VB3 from 0.79 to 0.57 V over 10 ms, which is what
lengthens that wake. A sleep much longer than 10 ms moves toward the long-sleep wake, which is
still inside 1 us. The sleep runs read the held nodes at a gmin of 1e-15 S, because ngspice's
default of 1e-12 S is near the hold gates' own leakage and moved VB2 by up to 59 mV at ff_hot.
Cutting gmin tenfold again moves no held node by more than 0.07 mV. The 2 us and long-sleep rows
come from the first transient of the wake-up testbenches in the same record, whose power-up
transients ran out of time, so the record is marked failed for that reason.

![Wake time against sleep time](wake_sleep.png)

## Board

The design assumes these board parts. The testbenches model each coil as an inductor in series
with the resistance that gives Q = 8 at 2.44 GHz, and the resistance is noisy. Each coil's value
includes the bond wires at its ends.

| part | value | series R at Q = 8 | between |
|---|---|---|---|
| Lg | 5.9 nH | 11.31 ohm | RFIN and G1 |
| Ls | 0.95 nH | 1.82 ohm | S1 and the board ground |
| L1 | 7.0 nH | 13.41 ohm | D1 and VDD1 |
| L2 | 4.0 nH | 7.67 ohm | D2 and VDD2 |
| L3 | 10.0 nH | 19.16 ohm | D3 and VDD3 |
| each bond wire | 0.3 nH and 0.06 ohm | | VDD, VSS, VSSI and RFOUT to the board, and inside each coil |
| bond coupling | k = 0.4 | | neighbouring bonds on one edge |
| supply connection | 1 nH and 0.2 ohm | | the regulator and the board's VDD at the die |

Each tank coil must land on its own VDD pad, not on the board's supply. With L1 returned to the
board's supply behind the 1 nH supply connection instead, K in high gain falls to 0.77 at ff_cold
and to -0.01 at ff, 1.98 V, -40 C with res and cap high, and S11 rises to -9.7 dB at ff_cold,
although the amplifier still rings down after a kick with its 50 ohm and mixer loads. Ls must
return to the board ground on its own path and never through VSS, which takes K in high gain to
0.27 at ff_cold.

Each ground bond (VSS and VSSI) is 0.3 nH in the testbenches and should stay at or below 0.4 nH.
The returns record (`make vss`, runs/vss.md, extracted leaves) sweeps both together:

| ground bonds | K high gain, ff_cold | S11 high gain, ff_cold | K high gain, crossing | S11 high gain, crossing | ring-down, either |
|---|---|---|---|---|---|
| 0.1 nH | 24 | -14.0 dB | 23 | -25.6 dB | 61.5 dB or more |
| 0.2 nH | 5.83 | -12.9 dB | 5.51 | -19.9 dB | 61.6 dB or more |
| 0.3 nH | 2.96 | -11.5 dB | 2.71 | -15.6 dB | 61.7 dB or more |
| 0.4 nH | 1.87 | -10.0 dB | 1.66 | -13.0 dB | 61.8 dB or more |
| 0.5 nH | 1.31 | -8.6 dB | 1.15 | -11.3 dB | 61.8 dB or more |

The crossing is ff, 1.98 V and -40 C with res and cap high. At 0.5 nH the specification's rows
still hold, but with little margin, so we give 0.4 nH as the largest ground bond. The ring-down
of D1 is bounded by the envelope before the kick, so the figures are lower bounds.

The output drives 50 ohm in the S-parameter testbenches and the radio's mixer input, modelled as
50 ohm in parallel with 0.15 pF, in the wake-up testbenches.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| IREF, EN high | | 50 | | uA |
| RF source and load impedance | | 50 | | ohm |

The five corners of the specification pair process, supply, temperature and the kit's resistor and
capacitor corners as follows.

| corner | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_hot | ss | 1.62 | 85 | high |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 85 | low |
| ff_cold | ff | 1.98 | -40 | low |

## Electrical characteristics

Every figure in this section is simulated on the extracted layout. The testbenches run the C-only
extraction of every drawn leaf, with the inter-cell wires and the on-die straps estimated above
them, every pad's bond wire, and the board parts listed under Board. The typical value is at tt, and the minimum and
maximum are over the five corners, with the corner named. The mismatch column gives the range over
20 fixed-seed samples of the kit's device mismatch at tt. The run column names where each figure
comes from:

- A is the sign-off run of commit 5dfec5c (`signoff run signoff/dapwing.toml` inside `.ci/run` on a
  clean clone), every testbench at every corner with the mismatch samples.
- B is the stage-current record (`make currents`), the power testbench at the five corners, run on
  commit 5167f38 with the previous tank MIMs, which carry no DC.
- C is the mismatch record (`make mismatch`), the sparam testbench at ff, 1.98 V, -40 C with res
  and cap high over 20 samples, run on commit 5167f38 with the previous tank MIMs.
- D is the two-tone record of 2026-12-24 (`make iip3`, runs/iip3.csv), extracted leaves, on the
  circuits of run A.
- E is the model testbench of run A, the model fitted from block runs on the extracted leaves.

| figure | min | typ | max | unit | mismatch at tt | run |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain | 18.59 (ss_hot) | 21.53 | 24.85 (ff_cold) | dB | 20.66 to 22.32 | A |
| S21 at 2.44 GHz, low gain | 7.43 (ss_hot) | 10.13 | 13.01 (ff_cold) | dB | 8.91 to 10.82 | A |
| gain step, high gain less low gain | 10.54 (ss_cold) | 11.41 | 11.96 (ff_hot) | dB | 10.94 to 12.21 | A |
| tone gain into the mixer input, high gain | 18.45 (ss_hot) | 21.97 | 25.71 (ff_cold) | dB |  | A |
| tone gain into the mixer input, low gain | 7.22 (ss_hot) | 10.72 | 14.05 (ff_cold) | dB |  | A |
| noise figure at 2.44 GHz, high gain | 2.00 (ff_cold) | 2.91 | 3.94 (ss_hot) | dB |  | A |
| largest S11 over 2.40 to 2.48 GHz, high gain | -19.4 (ss_hot, ss_cold) | -18.0 | -12.0 (ff_cold) | dB | -18.7 to -16.7 | A |
| largest S11 over 2.40 to 2.48 GHz, low gain | -26.4 (ss_cold) | -19.5 | -13.8 (ff_cold) | dB | -19.7 to -18.6 | A |
| largest S22 over 2.40 to 2.48 GHz, high gain | -16.4 (tt) | -16.4 | -6.4 (ff_hot) | dB | -17.1 to -15.6 | A |
| largest S22 over 2.40 to 2.48 GHz, low gain | -17.3 (ss_cold) | -9.7 | -4.5 (ff_cold) | dB | -9.9 to -9.5 | A |
| smallest K over 0.1 to 10 GHz, high gain | 3.11 (ff_cold) | 5.38 | 7.68 (ss_hot) |  | 5.06 to 5.78 | A |
| smallest K over 0.1 to 10 GHz, low gain | 7.89 (ss_hot) | 12.17 | 16.24 (ff_hot) |  | 11.39 to 12.99 | A |
| largest \|Delta\| over 0.1 to 10 GHz, either range | 0.991 (ff_cold) | 0.992 | 0.992 (ss_hot) | | 0.992 | A |
| ring-down 300 ns after a kick, smallest of D1 to D3 and both ranges | 61.8 (ff_cold) | 62.7 | 63.4 (ss_hot) | dB |  | A |
| wake-up, worst of three wakes, high gain | 336 (ss_hot) | 401 | 487 (ss_cold) | ns |  | A |
| wake-up, worst of three wakes, low gain | 338 (ss_hot) | 409 | 417 (ss_cold) | ns |  | A |
| power awake, high gain, reference included | 6.65 (ss_cold) | 8.57 | 10.6 (ff_hot, ff_cold) | mW | 7.66 to 9.40 | B, mismatch A |
| current asleep, reference off, HG low | | | 0.080 (ff_hot) | uA | | A |
| current asleep, reference off, HG high | | | 0.077 (ff_hot) | uA | | A |
| IIP3 per tone, high gain, model | -22.9 (ff_cold) | -19.9 | -17.9 (ss_hot) | dBm |  | E |
| IIP3 per tone, low gain, model | -22.2 (ff_cold) | -20.4 | -18.6 (ff_hot) | dBm |  | E |
| IIP3 per tone, high gain, two-tone | -23.9 (ff_cold) | -20.1 | -18.9 (ss_hot, see below) | dBm | | D |
| IIP3 per tone, low gain, two-tone | -22.6 (ff_cold) | -20.8 | -19.2 (ff_hot) | dBm | | D |
| S21 of the model less the transistors, larger of both ranges | 0.042 (ss_hot) | 0.051 | 0.092 (ff_cold) | dB |  | E |

The asleep current was simulated only at ff_hot, the leakiest corner, so only its maximum is given.
Noise figure was simulated in high gain only. At ff, 1.98 V, -40 C with res and cap high, where the
gain step is smallest, mismatch spreads the step from 9.40 to 10.79 dB over 20 samples (run C).
On the present tank MIMs the same samples, run once and not kept as a record, spread it from 9.15 to
10.54 dB. S22 reaches -6.4 dB in high gain and -4.5 dB in low gain at the fast corners, which is worth a look
if the stage after Dapwing is sensitive to its source match. The |Delta| close to 1 is at 0.1 GHz, where both ports reflect almost fully.

The five corner crossings were also run on every testbench, with the kit's resistors and capacitors
set against the transistors, and recorded in the corner crossings record (`make crossings`,
runs/crossings.md, extracted leaves, commit 5167f38 with the previous tank MIMs). Every row of the
specification and the ring-down row are met there, and a few figures go beyond the five-corner
ranges above. On the present tank MIMs only the sparam testbench was run at the crossings (not kept
as a record): the smallest gain step is 9.63 dB, the lowest S21 18.65 dB and the smallest K 2.83,
at the same crossings as in the table.

| figure | at the crossings | crossing |
|---|---|---|
| gain step | 9.88 dB | ff, 1.98 V, -40 C, resistors and capacitors high |
| S21, high gain | 17.96 dB | ss, 1.62 V, -40 C, resistors and capacitors low |
| smallest K, high gain | 2.71 | ff, 1.98 V, -40 C, resistors and capacitors high |
| wake-up, low gain | 485 ns | ff, 1.98 V, -40 C, resistors and capacitors high |
| current asleep | 0.083 uA | ff, 1.62 V, 85 C, resistors and capacitors high |

### Linearity and the model

The IIP3 is set by stage two's transconductance in both ranges, because stage one keeps its full
gain ahead of the gain switch and D1 sees about 23 times the incident wave. In low gain the model
of run A gives -18.6 to -22.2 dBm, about 10 dB short of the -10 dBm that the specification sets as
a stretch goal. The two-tone levels were -40 to -50 dBm per tone in high gain and -45 to -55 dBm in
low gain, and the figure is the fit of slope-1 and slope-3 lines over them. In high gain at ss_hot
and ff_hot the IM3 slope over those levels is only 2.20 and 2.02, because a ladder of odd-order
products, present from the input on, sets a floor under the lowest level's IM3 and barely changes
with level. Its cause is not known, so run D marks those two fits failed. Read one level at a
time, the two upper levels give -17.5 and -17.8 dBm at ss_hot and -19.9 and -20.9 dBm at ff_hot.

| range | figure (dBm) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| high gain | two-tone (D) | -20.08 | -18.92 (slope 2.20) | -20.26 | -21.86 (slope 2.02) | -23.91 |
| high gain | model (E) | -19.90 | -17.94 | -20.99 | -19.10 | -22.93 |
| high gain | model less two-tone | +0.18 | +0.98 | -0.73 | +2.76 | +0.98 |
| low gain | two-tone (D) | -20.77 | -19.77 | -22.20 | -19.21 | -22.60 |
| low gain | model (E) | -20.39 | -19.33 | -22.09 | -18.56 | -22.22 |
| low gain | model less two-tone | +0.38 | +0.44 | +0.11 | +0.65 | +0.38 |

The model (dapwing/model.py) is fitted at each corner from block runs on the extracted leaves. It
gives each stage's gain as its transconductance times its drain tank, Friis noise with each stage's
available gain, the wake-up from the slowest held node, and IIP3 from each transconductance's
third-order term. Its S21 at 2.44 GHz lies within 0.04 to 0.10 dB of the transistors at every corner
in both ranges, and its noise figure within 0.14 dB. Its wake-up figure, each held node charged by
its own current, follows the transistors within 25 % at tt, ss_hot and ss_cold and is about 30 %
short at ff_hot and ff_cold (242 to 504 ns in E against 336 to 487 ns in A, runs/wakemodel.md).
The model leaves out the drains' own nonlinearity, which is why its high-gain IIP3 differs from the
two-tone figure by up to 1 dB where the fit holds. A
system model can use its stage gains and intercepts, which the model testbench prints at each
corner.

The plots below are from run A. They show tt and the two extreme corners for gain, ss_hot (the
lowest) and ff_cold (the highest).

![S21 and S11 in band](sparam_band.png)

![S21 and S11 from 0.1 to 10 GHz](sparam_wide.png)

![Noise figure at each corner](noise_figure.png)

Touchstone files of both gain ranges at every corner are written by `make touchstone` into
build/touchstone (dapwing_CORNER_hg.s2p and dapwing_CORNER_lg.s2p, 50 ohm). Each holds the 0.1 to
10 GHz sweep at 40 points a decade merged with the 2.40 to 2.48 GHz sweep at 1 MHz steps, from the
sparam testbench on the extracted leaves with the board parts above, and its header names the
corner, the range, the netlist and the command. They are generated, not kept in the repository.

## Layout

The core is 443.1 x 243.0 um (0.108 mm2) without the coils. The signal runs left to right along the
bottom edge, which faces the coils, with each tank's VDD pin beside its drain pin. The bias sits
above stage one and the power-down cell with its MIM arrays above stages two and three. The tank
VDD pins join a met4 VDD bus above the stages, which also carries the damped supply bypass, and
stage one and the bias have their own ground pin, VSSI, and a met5 strap to VSS. The testbenches
carry the inductance of each of those straps and bus segments (0.014 to 0.39 nH by Grover's
formula, listed in the README's Layout section), because the extraction has none.

![Layout of the core](lna_core.png)

The core's own sign-off configuration (`signoff run signoff/lna_core.toml`) was run on the drawn
core of run A in the same CI run and passed: DRC in Magic and KLayout and LVS for the six leaves and
the core, the LEF check, and S21 in high gain on the flat extraction of the whole core, 21.3 dB at
tt, 18.0 dB at ss_hot and 25.1 dB at ff_cold. That is within 0.6 dB of the leaf-by-leaf figures
above. The flat extraction joins the VDD pins and the ground pins with ideal metal, so it gives K
of 1.63 and S11 of -9.8 dB in high gain at ff_cold, against 3.11 and -12.0 dB with the straps.

The kit's antenna rules, run on the core by `make antenna` through Magic's antenna check, find no
violation. Density rules were not run. `make layout` writes the core's abstract,
build/lef/lna_core.lef, with each pin on its own metal and the rest covered by obstructions, and
the core's sign-off configuration checks it against the layout.

## Limits of this characterisation

The figures above cover the amplifier with ideal coil values, a fixed board and an ideal reference.
These were not simulated:

- Pads and ESD. The core has neither, and every coil connects to it through a pin. Pad and ESD
  capacitance on G1, S1, D1, D2, D3 and RFOUT will detune the input match, the three tanks and the
  output match, so the coils must be re-centred once the pad ring is known.
- The coils' own tolerances, self-resonance and mutual coupling. Each coil is a fixed inductance
  with Q = 8, and no corner varies it. The tanks are centred between the kit's capacitor corners,
  and a coil 4 % off its value moves its tank by about 2 %.
- A package beyond the bond wires. Every pad's bond is 0.3 nH with k = 0.4 to its neighbours on
  one edge; EN, HG, LIN and IREF have no bond in the testbenches, and bonds on different edges do not
  couple.
- The MIM capacitors as drawn. Magic's extraction counts the met3-to-met4 overlap under each MIM
  as well as the MIM itself, so every MIM reads about 4.2 % high in the testbenches. The tank MIMs
  are sized so that a copy of the extraction without that overlap puts the tanks where they
  belong, and every figure above is from the uncorrected extraction, which puts D1, D2 and D3
  33 to 44 MHz lower. On the copy S21 in high gain is 0.34 dB lower at tt and 0.08 dB higher at
  ss_hot, S11 is up to 1.9 dB higher, S22 moves by -2.3 to +4.7 dB, and NF by at most 0.05 dB (`make mimfix`,
  runs/mimfix.md, extracted leaves).
- Wire resistance inside the core. The extraction is C-only, and the strap and bus inductances are
  hand estimates without their mutual coupling.
- Gate resistance. The kit's models have none (rgatemod = 0) and the C-only extraction adds none,
  so gain far above the band, where the kick testbench once found an oscillation (design notes),
  is likely overstated.
- Noise in low gain, noise away from 2.44 GHz and noise of the reference. The testbench reference
  is a noiseless source that follows the supply.
- The reference's own tolerance and compliance, and EN and HG drivers other than the kit buffer.
- HG or LIN switching while awake or while asleep, and supply ramps other than 0 V to VDD in 0.5 us.
- Noise in the linear and lowest states beyond the single figure at 2.44 GHz, and two tones in the
  lowest state.
- Mismatch at corners other than tt (and the ff crossing for the gain step), and the asleep current at
  corners other than ff_hot.
- Stability outside 0.1 to 10 GHz, or on a board other than the one modelled. Inside that span, K
  above 1 with \|Delta\| below 1 covers any passive source and load.
- Electromigration, self-heating and ageing.
