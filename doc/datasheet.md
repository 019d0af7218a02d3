# Dapwing datasheet

Dapwing is a 2.4 GHz low-noise amplifier for the front of a low-power radio that sleeps between
packets. It is hard IP on SKY130, a drawn core of 0.117 mm2 with five off-chip coils. Three tuned
stages give 21.0 dB of S21 at 2.44 GHz in high gain, the HG pin drops the gain by about 11.2 dB
for strong signals, and the LIN pin selects a linear range of about 1.3 dB with an IIP3 near
-5 dBm for very strong signals. Awake it takes 8.6 mW at the typical corner, and asleep it draws under 0.2 uA
even at the leakiest corner. It is ready about 400 ns after EN rises, or about 40 ns after a short
sleep when the reference puts no capacitance on IREF. The input IIP3 at the typical corner is about
-20 dBm in high and low gain (model). These figures are simulated on the extracted layout with
every pad's bond wire (runs A to C under Electrical characteristics).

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
off while EN is low, because the IP then holds the IREF pin low itself, so at EN the reference
first recharges the pin and whatever is on it. The warm-wake figures in this section are for a
reference that puts no capacitance on IREF. Capacitance there, such as a real reference's output
and its wire, makes the warm wake longer than these figures.

The wake time is counted from EN rising until the envelope of a -40 dBm tone at 2.44 GHz stays
within 1 dB of its final value at the output. Three kinds of wake were simulated:

| wake | state before EN rises | high gain (ns) | low gain (ns) | linear range (ns) |
|---|---|---|---|---|
| long sleep | held bias nodes leaked to 0 V | 335 to 399 | 337 to 419 | 358 to 446 |
| power-up | VDD ramped from 0 V over 0.5 us with EN low, EN rising 0.8 us after the ramp | 335 to 502 | 337 to 409 | 359 to 568 |
| warm | 2 us asleep | 25 to 40 | 30 to 148 | 30 to 54 |

The ranges run over the five corners of the sign-off run of commit ceeb711 on the extracted
leaves. The slowest wake is the power-up wake at ss_cold in the linear range (568 ns). The plot
below shows the same corner in high gain (502 ns) from the same run. HG and LIN were held steady during every wake. Switching them is covered below.

The VB2 and VB3 hold PMOS devices in lna_pdn were widened from 6 and 4 um to 24 um after that run
(commits f190fc3 and dd9f0d4), for the range switching below and for VB3's fall after the supply
ramp. On commit dd9f0d4 the wake-up testbenches at ss_cold alone (`signoff sim`, extracted leaves)
read 397.4 ns in high gain, 402.4 ns in low gain and 397.0 ns in the linear range, each the worst
of its three wakes, against 502, 419 and 568 ns in the table's run; the warm wakes there read 38.6,
114.2 and 55.4 ns. The other corners and the plot are still from the run of commit ceeb711.

![Wake-up envelope at ss_cold](wakeup_ss_cold.png)

A warm wake is short only while the held nodes keep their charge, and they leak while the
amplifier sleeps. The hold-time record (`make holdtime`, runs/holdtime.md, extracted leaves, on the
design before the tank MIMs were re-centred) sleeps with the reference off for 10 ms at tt and at
ff_hot, where leakage is largest, and then wakes from the held voltages after 0.15, 1 and 10 ms.
Times are in ns (no capacitance on IREF):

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

### Range switching

HG and LIN may change while the amplifier is awake. The switching time is counted from the pin's
edge until the output envelope of a tone at 2.44 GHz stays within 1 dB of its new final value.
The table gives each edge in ns at -40 dBm unless noted. The first five are the edges the
sign-off judges (at most 1000 ns, aiming at 100 ns); the others and the two wakes after HG changed
while asleep are from `make switching` (runs/switching.md).

| edge | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| HG 1 to 0, LIN low | 20.7 | 28.6 | 97.6 | 16.3 | 13.2 |
| HG 1 to 0, LIN low, -25 dBm | 17.2 | 26 | 67 | 13.8 | 10.3 |
| HG 0 to 1, LIN low | 10 | 13.8 | 21.4 | 8.44 | 5.66 |
| LIN 0 to 1, HG high | 2.39 | 2.81 | 2.61 | 2.32 | 2.23 |
| LIN 1 to 0, HG high | 2.38 | 2.61 | 2.32 | 2.37 | 2.18 |
| LIN high, HG 1 to 0 (linear to lowest) | 4.29 | 30.4 | 147 | 1.55 | 5 |
| LIN high, HG 0 to 1 (lowest to linear) | 13.5 | 19.4 | 28.3 | 10.3 | 7.21 |
| LIN 0 to 1, HG low (low gain to lowest) | 1.77 | 2.64 | 2.11 | 1.76 | 1.94 |
| LIN 1 to 0, HG low (lowest to low gain) | 2.21 | 2.54 | 2.28 | 2.14 | 1.96 |
| both, high gain to lowest | 5.22 | 31.3 | 149 | 2.17 | 5.82 |
| both, lowest to high gain | 12 | 15.9 | 24.8 | 10.2 | 7.76 |
| both, low gain to linear | 13.9 | 19.8 | 28.6 | 10.6 | 7.32 |
| both, linear to low gain | 20.4 | 28.6 | 96.8 | 16.1 | 12.8 |
| wake, slept in high gain, woke in low gain (no capacitance on IREF) | 19.5 | 6.89 | 18 | 32.7 | 23.4 |
| wake, slept in low gain, woke in high gain (no capacitance on IREF) | 37.2 | 45 | 59.9 | 36.4 | 28.3 |

The sign-off's edges come from `signoff sim signoff/dapwing.toml switch` over the five corners on
the extracted leaves (commit dd9f0d4), not from a sign-off run; the rest from `make switching`,
started on the same commit, whose record names commit 9e67f5e (the HEAD when it was written, with
the same circuits and testbenches). Every step there matched the small-signal step within 0.7 dB.
The slowest edges step HG down while the amplifier is awake at ss_cold, where VB2 follows the bias
mirror through its hold gate in about 100 ns (150 ns when the step lands in the lowest state). The
wakes after a change in sleep count from EN, as the wake-up rows do.

![HG edges at ss_cold](switch_hg.png)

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

- A is the sign-off run of commit ceeb711 (`signoff run signoff/dapwing.toml` inside `.ci/run` on a
  clean clone), every testbench at every corner with the mismatch samples, and its model testbench,
  the model fitted from block runs on the extracted leaves. Its circuits had the narrower hold
  PMOS devices of the Timing section; on the present ones the standby testbench reads 0.16228 uA
  at ff_hot and the power testbench 8.57 mW at tt (`signoff sim`, commit dd9f0d4).
- B is the corner crossings record (`make crossings`, runs/crossings.md) and the mismatch record
  (`make mismatch`, runs/mismatch.md) on the same circuits.
- C is the two-tone record of the linear range (`make iip3`, runs/iip3.csv) on the same circuits.

| figure | min | typ | max | unit | mismatch at tt | run |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain | 18.00 (ss_hot) | 20.98 | 24.71 (ff_cold) | dB | 19.66 to 21.95 | A |
| S21 at 2.44 GHz, low gain | 6.68 (ss_hot) | 9.74 | 13.53 (ff_cold) | dB | | A |
| S21 at 2.44 GHz, linear range | -1.67 (ss_hot) | 1.30 | 5.44 (ff_cold) | dB | | A |
| S21 at 2.44 GHz, lowest state | -19.85 (ss_hot) | -13.97 | -8.33 (ff_cold) | dB | | A |
| gain step, high gain less low gain | 10.71 (ss_cold) | 11.24 | 11.58 (ff_hot) | dB | 10.65 to 12.17 | A |
| tone gain into the mixer input, high gain | 17.93 (ss_hot) | 21.36 | 25.20 (ff_cold) | dB |  | A |
| tone gain into the mixer input, low gain | 6.52 (ss_hot) | 10.08 | 14.11 (ff_cold) | dB |  | A |
| tone gain into the mixer input, linear range | -1.17 (ss_hot) | 1.88 | 6.00 (ff_cold) | dB |  | A |
| noise figure at 2.44 GHz, high gain | 1.99 (ff_cold) | 2.91 | 3.94 (ss_hot) | dB |  | A |
| noise figure at 2.44 GHz, linear range | 10.3 (ff_cold) | 13.3 | 15.8 (ss_hot) | dB |  | A |
| largest S11 over 2.40 to 2.48 GHz, high gain | -20.4 (ss_cold) | -19.7 | -13.8 (ff_cold) | dB | | A |
| largest S11 over 2.40 to 2.48 GHz, low gain | -27.5 (ss_cold) | -20.0 | -14.3 (ff_cold) | dB | | A |
| largest S11 over 2.40 to 2.48 GHz, linear range | -22.9 (ss_cold) | -18.0 | -12.9 (ff_cold) | dB | | A |
| largest S22 over 2.40 to 2.48 GHz, high gain | -18.8 (ff_cold) | -13.6 | -10.9 (ss_cold) | dB | | A |
| largest S22 over 2.40 to 2.48 GHz, low gain | -18.6 (tt) | -18.6 | -10.6 (ff_cold) | dB | | A |
| largest S22 over 2.40 to 2.48 GHz, linear range | -15.0 (tt) | -15.0 | -9.8 (ss_hot) | dB | | A |
| smallest K over 0.1 to 10 GHz, high gain | 3.55 (ff_cold) | 5.67 | 7.78 (ss_hot) |  | | A |
| smallest K over 0.1 to 10 GHz, low gain | 11.3 (ff_cold) | 18.7 | 25.6 (ss_hot) |  | | A |
| smallest K over 0.1 to 10 GHz, linear range | 27.4 (ff_cold) | 44.1 | 60.8 (ss_hot) |  | | A |
| smallest K over 0.1 to 10 GHz, lowest state | 70.8 (ff_cold) | 97.6 | 119 (ss_cold) |  | | A |
| largest \|Delta\| over 0.1 to 10 GHz, any state | 0.991 (ff_cold) | 0.992 | 0.992 (ss_hot) | | | A |
| ring-down 300 ns after a kick, smallest of D1 to D3 and the four states | 56.2 (ff_cold) | 56.6 | 56.9 (ss_hot) | dB |  | A |
| wake-up, worst of three wakes, high gain | 335 (ss_hot) | 399 | 502 (ss_cold) | ns |  | A |
| wake-up, worst of three wakes, low gain | 337 (ss_hot) | 409 | 419 (ss_cold) | ns |  | A |
| wake-up, worst of three wakes, linear range | 359 (ff_cold) | 422 | 568 (ss_cold) | ns |  | A |
| power awake, high gain or linear range, reference included | 6.65 (ss_cold) | 8.57 | 10.6 (ff_hot) | mW | 7.74 to 9.98 | A |
| current asleep, reference off, largest of the four states of HG and LIN | | | 0.162 (ff_hot, LIN and HG high) | uA | | A |
| current asleep, reference off, LIN low | | | 0.080 (ff_hot) | uA | | A |
| IIP3 per tone, high gain, model | -22.4 (ff_cold) | -19.8 | -18.1 (ss_hot) | dBm |  | A |
| IIP3 per tone, low gain, model | -22.2 (ss_cold) | -20.4 | -19.2 (ff_hot) | dBm |  | A |
| IIP3 per tone, linear range, model | -5.9 (ff_cold) | -3.8 | -2.0 (ss_hot) | dBm |  | A |
| IIP3 per tone, linear range, two-tone | -7.02 (ff_cold) | -5.02 | -4.72 (ss_hot, see below) | dBm | | C |
| S21 of the model less the transistors, largest of the three ranges | 0.036 (ss_cold) | 0.046 | 0.085 (ff_hot) | dB |  | A |

The asleep current was simulated only at ff_hot, the leakiest corner, so only its maximum is given.
Noise figure was simulated in high gain and in the linear range only. At ff, 1.98 V, -40 C with res
and cap high, where the gain step is smallest, mismatch spreads the step from 9.16 to 10.92 dB over
20 samples (run B). The |Delta| close to 1 is at 0.1 GHz, where both ports reflect almost fully.

Five corner crossings were also run, with the kit's resistors and capacitors set against the
transistors (run B): ss at 1.62 V and -40 C with resistors and capacitors low, ff at 1.62 V and
85 C with them high, ff at 1.98 V and -40 C with them high, and tt with them low and with them high.
They were run on every testbench but the three wake-up testbenches, of which only the linear range's was run (runs/crossings_wake.md, worst wake 509 ns at ff, 1.98 V, -40 C with resistors and capacitors high).
Every row of the specification, the ring-down row and the linear range's rows are met there, and
S22 in high gain is -8.94 dB at the crossing named below, above the -10 dB of the other corners.
At ss, 1.62 V and 85 C with res and cap low, which is not among them and has no record in
runs/, S21 in high gain, low gain and the linear range is lower than at any corner. High gain comes
nearer 14 dB, and the linear range falls below the -3 dB of its row. A few figures of the five
crossings run go beyond the five-corner ranges above.

| figure | at the five crossings run | crossing |
|---|---|---|
| gain step | 9.83 dB | ff, 1.98 V, -40 C, resistors and capacitors high |
| S21, high gain | 18.81 dB | ss, 1.62 V, -40 C, resistors and capacitors low |
| S21, linear range | -0.57 to 8.19 dB | tt with resistors and capacitors low, and ff, 1.98 V, -40 C with them high |
| IIP3 per tone, linear range, model | -6.80 dBm | ff, 1.98 V, -40 C, resistors and capacitors high |
| largest S22, high gain | -8.94 dB | ff, 1.98 V, -40 C, resistors and capacitors high |
| smallest K, high gain | 2.87 | ff, 1.98 V, -40 C, resistors and capacitors high |

### Linearity and the model

In high and low gain the IIP3 is set by stage two's transconductance, because stage one keeps its
full gain ahead of the gain switch and D1 sees about 23 times the incident wave. Low gain is
therefore no more linear than high gain, about -20 dBm, which is about 10 dB short of the -10 dBm
that the specification sets as a stretch goal. The linear range (LIN high) cuts the gain at D1 by
17 to 19 dB, so that stage one's own intercept and the later stages' terms come out near equal, and
its IIP3 is -10 dBm or better at every corner with two tones and at the five
crossings run in the model (run B, -6.80 dBm at the lowest). The two-tone levels were -22 to -32 dBm
per tone in the linear range, and the figure is the fit of slope-1 and slope-3 lines over them.

| range | figure (dBm) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| linear | two-tone | -5.02 | -4.72 * | -6.58 | -5.61 * | -7.02 |
| linear | model | -3.84 | -1.98 | -5.81 | -2.39 | -5.86 |
| linear | model less two-tone | +1.18 | +2.74 | +0.77 | +3.22 | +1.16 |

Every fit reaches -10 dBm, the lowest -7.02 dBm at ff_cold. At ss_hot and ff_hot (marked *) the IM3
slope over the three levels is 2.35 and 2.28, outside 2.7 to 3.3, because the lowest level's IM3
sits on a floor (-84.0 and -80.2 dBm at the output), as in high gain at the same two corners. Those
two fits are marked failed in run C. Read one level at a time, their two upper
levels give -3.6 and -3.8 dBm at ss_hot and -4.3 and -4.8 dBm at ff_hot.

![Two tones in the linear range at its worst corner](iip3_lin.png)

The two-tone figures of high and low gain were last recorded on the previous stage three, without
the linear-range switch (runs/iip3_hg_lg.csv): -20.1 and -20.8 dBm at tt, and in high gain at
ss_hot and ff_hot a ladder of odd-order products, present from the input on, kept the IM3 slope at
2.20 and 2.02, so those two fits are marked failed. Its cause is not known. The model of run A gives
-18.1 to -22.4 dBm in high gain and -19.2 to -22.2 dBm in low gain on the present circuits.

The model (dapwing/model.py) is fitted at each corner from block runs on the extracted leaves. It
gives each stage's gain as its transconductance times its drain tank, Friis noise with each stage's
own devices and bond wires, the wake-up from the held nodes, and IIP3 from each transconductance's
third-order term. Its S21 at 2.44 GHz lies within 0.036 to 0.085 dB of the transistors at every
corner in the three ranges, and its noise figure within 0.025 dB. Its wake-up figure follows the transistors within 25 % at tt, ss_hot and ss_cold and is about 30 % short at ff_hot and ff_cold (240 to 506 ns against 335 to 502 ns in run A, runs/wakemodel.md). The model
leaves out the drains' own nonlinearity and the shunt PMOS's, which is why its IIP3 differs from the
two-tone figure. A system model can use its stage gains and intercepts, which the model testbench
prints at each corner.

The plots below are from run A. They show tt and the two extreme corners for gain, ss_hot (the
lowest) and ff_cold (the highest), and S22 at every corner in high gain, low gain and the linear
range.

![S21 and S11 in band](sparam_band.png)

![S21 and S11 from 0.1 to 10 GHz](sparam_wide.png)

![S22 at every corner](sparam_s22.png)

![Noise figure at each corner](noise_figure.png)

Touchstone files of the four states at every corner are written by `make touchstone` into
build/touchstone (dapwing_CORNER_STATE.s2p with STATE hg, lg, lin or lowest, 50 ohm). Each holds
the 0.1 to 10 GHz sweep at 40 points a decade merged with the 2.40 to 2.48 GHz sweep at 1 MHz
steps, from the sparam testbench on the extracted leaves with the board parts above, and its header
names the corner, the state, the netlist and the command. They are generated, not kept in the
repository.

## Layout

The core is 479.4 x 243.0 um (0.117 mm2) without the coils. The signal runs left to right along the
bottom edge, which faces the coils, with each tank's VDD pin beside its drain pin. The linear-range
switch sits between the D1 and VDD1 pins, so its shunt current closes at stage one's own tank pad. The bias sits
above stage one and the power-down cell with its MIM arrays above stages two and three. The tank
VDD pins join a met4 VDD bus above the stages, which also carries the damped supply bypass, and
stage one and the bias have their own ground pin, VSSI, and a met5 strap to VSS. The testbenches
carry the inductance of each of those straps and bus segments (0.014 to 0.44 nH by Grover's
formula, listed in the README's Layout section), because the extraction has none.

![Layout of the core](lna_core.png)

The core's own sign-off configuration (`signoff run signoff/lna_core.toml`) was run on the drawn
core of run A in the same CI run and passed: DRC in Magic and KLayout and LVS for the seven leaves
and the core, the LEF check, and S21 in high gain on the flat extraction of the whole core, 20.6 dB
at tt, 17.3 dB at ss_hot and 24.8 dB at ff_cold. That is within 0.7 dB of the leaf-by-leaf figures
above. The flat extraction joins the VDD pins and the ground pins with ideal metal, so it gives K
of 1.94 and S11 of -12.1 dB in high gain at ff_cold, against 3.55 and -13.8 dB with the straps.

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
- The reference's own tolerance, compliance and output capacitance, and EN and HG drivers other
  than the kit buffer.
- HG or LIN switching while awake or while asleep, and supply ramps other than 0 V to VDD in 0.5 us.
- Noise in the linear and lowest states beyond the single figure at 2.44 GHz, and two tones in the
  lowest state.
- Mismatch at corners other than tt (and the ff crossing for the gain step), and the asleep current at
  corners other than ff_hot.
- Stability outside 0.1 to 10 GHz, or on a board other than the one modelled. Inside that span, K
  above 1 with \|Delta\| below 1 covers any passive source and load.
- Electromigration, self-heating and ageing.
