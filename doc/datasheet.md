# Dapwing datasheet

Dapwing is a 2.4 GHz low-noise amplifier for the front of a low-power radio that sleeps between
packets. It is hard IP on SKY130, a drawn core of 0.108 mm2 with five off-chip coils. Three tuned
stages give 22 dB of S21 at 2.44 GHz in high gain, and the HG pin drops the gain by about 11 dB for
strong signals. Awake it takes 8.6 mW at the typical corner, and asleep it draws under 0.1 uA even
at the leakiest corner. It is ready about 400 ns after EN rises, or about 40 ns after a short
sleep. The input IIP3 at the typical corner is about -19 dBm in high gain and -21 dBm in low gain.
These figures are simulated on the extracted layout (runs A, B and D under Electrical
characteristics).

The fast wake comes from a held bias. When EN falls, hold gates isolate the bias-settling
capacitors from the mirror and a series switch cuts each stage's current, so the capacitors keep
their operating-point voltages while the amplifier sleeps. A wake after a short sleep only closes
switches. A wake after a long sleep or a power-up has to charge those capacitors from the 50 uA
reference, which takes longer but still stays well inside 1 us.

## Block diagram

```
                          VDD ──────┬─────────────────────┬─────────────────────┬───────────
                                    L1                    L2                    L3    off-chip coils
                                    │                     │                     │
RFIN ── Lg ── G1 ─┤Cin├─ stage 1 ── D1 ─┤Cc2├─ stage 2 ── D2 ─┤Cc3├─ stage 3 ── D3 ─┤Cout├── RFOUT
                         (cascode)                │       │             │
              S1 ── Ls ── GND                  footer   gain         footer
                                                        switch

IREF ── power-down switch ── bias mirror ── hold gates, settling caps ── VB1, VB2, VB3, VCAS
EN ──── power-down: IREF switch, hold gates, footers, cascode pull-down
HG ──── bias (stage-two current) and gain switch
```

Stage one is an inductively degenerated cascode that sets the input match and most of the noise
figure. Stages two and three are common-source stages with LC tanks on their drains, and L3 with
the on-chip Cout forms the L-section that matches the output to 50 ohm. Each stage's current is
copied from IREF by a mirror leg drawn as one finger of that stage's RF device, so the currents
track over process, supply and temperature.

In low gain the bias cuts stage two's current to about a third, and the gain switch puts a pair of
res_high_po resistors across the D2 tank through a PMOS. Stage one keeps its full gain in both
ranges, so the input match barely changes with HG (S11 of -16.9 dB in high gain and -17.3 dB in low
gain at tt).

## Pins

The core has eleven pins, each a labelled metal rectangle on its edge. Positions are in um from the
lower left corner of the 442.6 x 243.0 um core.

| pin | type | edge, layer, position | use |
|---|---|---|---|
| G1 | RF input | left, met4, y 63.4 to 67.4 | gate of stage one through the on-chip Cin, fed from RFIN through Lg |
| S1 | RF | left, met3, y 9.5 to 15.5 | source of stage one, to the board ground through Ls |
| D1 | RF | bottom, met4, x 157.0 to 163.0 | stage-one drain, to VDD through L1 |
| D2 | RF | bottom, met4, x 320.0 to 330.0 | stage-two drain, to VDD through L2 |
| D3 | RF | bottom, met4, x 412.0 to 438.8 | stage-three drain, to VDD through L3 |
| RFOUT | RF output | right, met3, y 15.3 to 19.3 | 50 ohm output, DC-blocked by Cout |
| EN | digital input | top, met3, x 200.0 to 202.0 | 1 awake, 0 asleep |
| HG | digital input | top, met2, x 183.0 to 184.2 | 1 high gain, 0 low gain |
| IREF | analog input | top, met3, x 215.3 to 217.3 | 50 uA reference current, sunk to VSS |
| VDD | supply | right, met4, y 47.0 to 50.0 | 1.62 to 1.98 V |
| VSS | ground | right, met5, y 39.4 to 46.5 | core ground, at most 0.1 nH to the board ground |

RFIN is the board node ahead of Lg, and it carries no DC because Cin blocks it on chip. GND is the
board ground where Ls returns. Ls must return there on its own path and never through VSS. When
Ls shared the VSS connection, the output current bounced the input's ground and the amplifier
oscillated in high gain.

| EN | HG | state |
|---|---|---|
| 1 | 1 | high gain, stage two at 0.82 mA (tt), shunt off |
| 1 | 0 | low gain, stage two at about a third of that, shunt on |
| 0 | either | asleep, IREF held low, stage currents cut, bias capacitors held |

EN and HG take CMOS levels on the VDD supply. In every testbench they are driven by the kit's
sky130_fd_sc_hd__buf_2 on the same supply with 100 ps input edges.

## Timing

The reference must be on and settled at 50 uA at least 200 ns before EN rises. It may be switched
off while EN is low, because the IP then holds the IREF pin low itself. The wake time is counted
from EN rising until the envelope of a -40 dBm tone at 2.44 GHz stays within 1 dB of its final
value at the output. Three kinds of wake were simulated:

| wake | state before EN rises | high gain (ns) | low gain (ns) |
|---|---|---|---|
| long sleep | held bias nodes leaked to 0 V | 333 to 398 | 350 to 430 |
| power-up | VDD ramped from 0 V over 0.5 us with EN low, EN rising 0.8 us after the ramp | 334 to 506 | 351 to 427 |
| warm | 2 us asleep | 22 to 40 | 29 to 150 |

The ranges run over the five corners of the sign-off run of commit 2a55687 on the extracted
leaves. The slowest wake is the power-up wake at ss_cold in high gain, shown below from the same
run. HG was held steady during every wake, and switching HG while awake has not been simulated.

![Wake-up envelope at ss_cold](wakeup_ss_cold.png)

## Board

The design assumes these board parts. The testbenches model each coil as an inductor in series
with the resistance that gives Q = 8 at 2.44 GHz, and the resistance is noisy.

| part | value | series R at Q = 8 | between |
|---|---|---|---|
| Lg | 5.9 nH | 11.31 ohm | RFIN and G1 |
| Ls | 0.95 nH | 1.82 ohm | S1 and the board ground |
| L1 | 7.0 nH | 13.41 ohm | D1 and VDD |
| L2 | 4.0 nH | 7.67 ohm | D2 and VDD |
| L3 | 8.3 nH | 15.91 ohm | D3 and VDD |
| VDD connection | 1 nH and 0.2 ohm | | the supply and VDD |
| VSS connection | 0.1 nH and 0.2 ohm | | VSS and the board ground |

The VSS connection must stay at or below 0.1 nH, which an exposed pad with downbonds can meet. At
ff_cold with 0.2 nH, K in high gain falls from 2.85 to 1.21 and S11 rises to -8.9 dB (the VSS
inductance record, `make vss`, extracted leaves). We give no margin beyond 0.1 nH.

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
extraction of every drawn leaf, with the inter-cell wires and the input-side VSS strap estimated
above them, and the board parts listed under Board. The typical value is at tt, and the minimum and
maximum are over the five corners, with the corner named. The mismatch column gives the range over
20 fixed-seed samples of the kit's device mismatch at tt. The run column names where each figure
comes from:

- A is the sign-off run of commit 2a55687 (`signoff run signoff/dapwing.toml`), every testbench at
  every corner with the mismatch samples.
- B is the stage-current record (`make currents`), the power testbench at the five corners.
- C is the mismatch record (`make mismatch`), the sparam testbench at ss_cold over 20 samples.
- D is the two-tone record of 2026-12-23 (`make iip3`, runs/iip3.csv), extracted leaves.
- E is the model testbench at the five corners (`signoff sim signoff/dapwing.toml model`), the
  model fitted from block runs on the extracted leaves.

| figure | min | typ | max | unit | mismatch at tt | run |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain | 17.99 (ss_hot) | 22.06 | 26.30 (ff_cold) | dB | 21.22 to 22.74 | A |
| S21 at 2.44 GHz, low gain | 7.90 (ss_hot) | 11.23 | 14.46 (ff_cold) | dB | 10.00 to 11.93 | A |
| gain step, high gain less low gain | 9.43 (ss_cold) | 10.83 | 12.50 (ff_hot) | dB | 10.38 to 11.70 | A |
| tone gain into the mixer input, high gain | 16.96 (ss_hot) | 21.66 | 25.87 (ff_cold) | dB | | A |
| tone gain into the mixer input, low gain | 7.31 (ss_hot) | 11.47 | 15.25 (ff_cold) | dB | | A |
| noise figure at 2.44 GHz, high gain | 1.91 (ff_cold) | 2.81 | 3.94 (ss_hot) | dB | | A |
| largest S11 over 2.40 to 2.48 GHz, high gain | -25.1 (ss_cold) | -16.9 | -11.2 (ff_cold) | dB | -17.6 to -15.8 | A |
| largest S11 over 2.40 to 2.48 GHz, low gain | -23.4 (ss_cold) | -17.3 | -12.8 (ff_cold) | dB | -17.7 to -16.4 | A |
| largest S22 over 2.40 to 2.48 GHz, high gain | -18.3 (ss_hot) | -13.0 | -9.2 (ff_hot) | dB | -14.2 to -12.4 | A |
| largest S22 over 2.40 to 2.48 GHz, low gain | -21.8 (ss_cold) | -9.4 | -4.7 (ff_hot) | dB | -9.6 to -9.2 | A |
| smallest K over 0.1 to 10 GHz, high gain | 2.85 (ff_cold) | 6.13 | 7.27 (ss_hot) | | 5.55 to 6.86 | A |
| smallest K over 0.1 to 10 GHz, low gain | 7.35 (ss_hot) | 12.02 | 16.09 (ff_hot) | | 10.81 to 13.10 | A |
| largest \|Delta\| over 0.1 to 10 GHz, either range | 0.9910 (ff_cold) | 0.9919 | 0.9925 (ss_hot) | | 0.9917 to 0.9920 | A |
| wake-up, worst of three wakes, high gain | 334 (ff_cold) | 396 | 506 (ss_cold) | ns | | A |
| wake-up, worst of three wakes, low gain | 351 (ff_cold) | 412 | 430 (ss_hot) | ns | | A |
| power awake, high gain, reference included | 6.69 (ss_cold) | 8.61 | 10.6 (ff_hot, ff_cold) | mW | 7.69 to 9.44 | B, mismatch A |
| current asleep, reference off, HG low | | | 0.080 (ff_hot) | uA | | A |
| current asleep, reference off, HG high | | | 0.077 (ff_hot) | uA | | A |
| IIP3 per tone, high gain, two-tone | -23.9 (ff_cold) | -19.1 | -17.4 (ss_hot, see below) | dBm | | D |
| IIP3 per tone, low gain, two-tone | -23.6 (ff_cold) | -21.5 | -19.9 (ss_hot) | dBm | | D |
| IIP3 per tone, low gain, model | -23.4 (ff_cold) | -21.3 | -19.7 (ss_hot) | dBm | | E |
| S21 of the model less the transistors, larger of both ranges | 0.029 (ss_hot) | 0.071 | 0.071 (tt) | dB | | E |

The asleep current was simulated only at ff_hot, the leakiest corner, so only its maximum is given.
Noise figure was simulated in high gain only. At ss_cold, where the gain step is smallest, mismatch
spreads the step from 8.95 to 10.43 dB over 20 samples (run C). S22 in low gain reaches -4.7 dB at
the fast corners, which is worth a look if the stage after Dapwing is sensitive to its source
match. The |Delta| close to 1 is at 0.1 GHz, where both ports reflect almost fully.

The five corner crossings were also run on every testbench, with the kit's resistors and capacitors
set against the transistors, and recorded at commit e00fc30 in the corner crossings record (`make
crossings`, extracted leaves). Every row of the specification is met there, but a few figures go
beyond the five-corner ranges above:

| figure | at the crossings | crossing |
|---|---|---|
| gain step | 8.08 dB | ff, 1.98 V, -40 C, resistors and capacitors high |
| smallest K, high gain | 2.82 | ff, 1.98 V, -40 C, resistors and capacitors high |
| wake-up, low gain | 489 ns | tt, 1.8 V, 27 C, resistors and capacitors high |
| current asleep | 0.083 uA | ff, 1.62 V, 85 C, resistors and capacitors high |
| largest \|Delta\| | 0.9929 | ff, 1.62 V, 85 C, resistors and capacitors high |

The gain step is the thinnest margin, because that crossing pairs the strongest transistors with the
weakest shunt.

### Linearity and the model

The IIP3 is set by stage two's transconductance in both ranges, because stage one keeps its full
gain ahead of the gain switch and D1 sees about 23 times the incident wave. In low gain it is
-19.9 to -23.6 dBm on the two-tone runs, which is about 10 dB short of the -10 dBm that the
specification sets as a stretch goal. The two-tone levels were -40 to -50 dBm per tone in high
gain and -45 to -55 dBm in low gain, and the figure is the fit of slope-1 and slope-3 lines over
them. In high gain at ss_hot and ff_hot the IM3 slope over those levels is only 2.32 and 2.25,
because a fifth-order product barely changes with level, so run D marks those two fits failed.
They are given here for what they are.

| range | figure (dBm) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| high gain | two-tone (D) | -19.07 | -17.38 (slope 2.32) | -19.67 | -21.67 (slope 2.25) | -23.89 |
| high gain | model (E) | -20.12 | -17.71 | -20.68 | -20.16 | -23.94 |
| high gain | model less two-tone | -1.05 | -0.33 | -1.02 | +1.50 | -0.05 |
| low gain | two-tone (D) | -21.45 | -19.90 | -22.21 | -20.32 | -23.64 |
| low gain | model (E) | -21.29 | -19.70 | -22.40 | -19.77 | -23.38 |
| low gain | model less two-tone | +0.16 | +0.20 | -0.19 | +0.55 | +0.26 |

The model (dapwing/model.py) is fitted at each corner from block runs on the extracted leaves. It
gives each stage's gain as its transconductance times its drain tank, Friis noise with each stage's
available gain, the wake-up from the slowest held node, and IIP3 from each transconductance's
third-order term. Its S21 at 2.44 GHz lies within 0.03 to 0.07 dB of the transistors at every corner
in both ranges, and its noise figure within 0.03 dB. Its wake-up figure is a rough guide only, 237
to 950 ns (E) against 334 to 506 ns on the transistors (A). The model leaves out the drains' own
nonlinearity, which is why its high-gain IIP3 differs from the two-tone figure by up to 1.5 dB. A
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

The core is 442.6 x 243.0 um (0.108 mm2) without the coils. The signal runs left to right along the
bottom edge, which faces the coils. The bias sits above stage one and the power-down cell with its
MIM arrays above stages two and three. Stage one and the bias return to VSS on a met5 strap of
their own, about 0.35 nH by a hand estimate, which the testbenches carry because the extraction
has no inductance.

![Layout of the core](lna_core.png)

The core's own sign-off configuration (`signoff run signoff/lna_core.toml`) was run on the drawn
core as of commit 2a55687 and passed: DRC in Magic and KLayout and LVS for the six leaves and the core,
and S21 in high gain on the flat extraction of the whole core, 21.86 dB at tt, 17.82 dB at ss_hot
and 26.01 dB at ff_cold. That is within 0.3 dB of the leaf-by-leaf figures above. Antenna and
density rules were not run.

## Limits of this characterisation

The figures above cover the amplifier with ideal coil values, a fixed board and an ideal reference.
These were not simulated:

- Pads and ESD. The core has neither, and every coil connects to it through a pin. Pad, ESD and
  bond-wire parasitics on G1, S1, D1, D2, D3 and RFOUT will detune the input match, the three tanks
  and the output match, so the coils must be re-centred once the pad ring and package are known.
- The coils' own tolerances, self-resonance and mutual coupling. Each coil is a fixed inductance
  with Q = 8, and no corner varies it. The tanks are centred between the kit's capacitor corners,
  and a coil 4 % off its value moves its tank by about 2 %.
- A package. Of the bond wires, only those on VDD and VSS are modelled.
- Wire resistance inside the core. The extraction is C-only, and the VSS strap inductance is a
  hand estimate.
- Noise in low gain, noise away from 2.44 GHz and noise of the reference. The testbench reference
  is a noiseless source that follows the supply.
- The reference's own tolerance and compliance, and EN and HG drivers other than the kit buffer.
- HG switching while awake, and supply ramps other than 0 V to VDD in 0.5 us.
- Mismatch at corners other than tt (and ss_cold for the gain step), and the asleep current at
  corners other than ff_hot.
- Stability outside 0.1 to 10 GHz, or on a board other than the one modelled. Inside that span, K
  above 1 with \|Delta\| below 1 covers any passive source and load.
- Electromigration, self-heating and ageing.
