# Dapwing

Dapwing is a duty-cycled 2.4 GHz low-noise amplifier, delivered as hard IP on SKY130. It sits first
in the receive path of a low-power radio that sleeps between packets. Three stages give at least
14 dB of S21 at 2.44 GHz in high gain, the HG pin lowers the gain by 8 to 14 dB for strong signals,
and the amplifier must be ready within 1 us of EN rising. It may draw at most 2 uA asleep and 12 mW
awake. The Results section gives what the design achieves.

The trick that lets it wake quickly is the held bias. When EN falls, hold gates isolate the
bias-settling capacitors from the mirror and the current of each stage is cut by a series switch,
so the capacitors keep their operating-point voltages. A wake after a short sleep then only closes
switches, and a cold wake has to charge the capacitors from the 50 uA reference.

```
              VDD (bond wire) ───┬────────────────┬─────────────────┬──────
                                 L1               L2                L3
RFIN ─ Lg ─ G1 ┤Cin├ M1 ┐        │                │                 │
               Cex │    M2 ── D1 ┴─┤Cc2├ M3 ── D2 ┴─┤Cc3├ M4 ── D3 ┴─┤Cout├─ RFOUT
                   S1   │VCAS        │     S2   │shunt │     S3
                   Ls   │            │    footer│(HG)  │    footer
                  GND   │            │          │      │
IREF ─ pdn ─ bias mirror ─ hold gates and settling caps ─ VB1, VB2, VB3, VCAS
EN ─── pdn (switches, footers, VCAS pull-down)      HG ─── bias (stage-two leg), gain switch
```

Each stage's current is copied from the 50 uA reference by a mirror leg drawn as one finger of
that stage's RF device, with a replica of the stage's footer, so the stage currents track over
process, supply and temperature. In low gain the bias adds two leg units for stage two, which
cuts its current to about a third, and the gain switch puts a pair of res_high_po resistors across
L2.

The coils are off-chip parts, each modelled as an inductor with the series resistance that gives
Q = 8 at 2.44 GHz. Ls returns to the board ground (GND), not to VSS, for the reason given under
Pins.

| coil | value | where |
|---|---|---|
| Lg | 5.9 nH | RFIN to G1 |
| Ls | 0.95 nH | S1 to the board ground |
| L1 | 7.0 nH | D1 to VDD |
| L2 | 4.0 nH | D2 to VDD |
| L3 | 8.3 nH | D3 to VDD |

## Results

Every figure below is from the extracted layout: the benches simulate the C-only extraction of
every drawn leaf, with the inter-cell wires and the input-side VSS strap as estimated in
spice/lna_core.spice, and the EN and HG buffers from the kit's extracted layout. The run is the
sign-off run, `signoff run signoff/dapwing.toml` (runs in build/signoff/dapwing), whose tt column
`make tt` repeats. The stage currents and the power at tt are from `make currents`
(runs/currents.md). The model rows are from the model bench and the IIP3 from `make iip3`, both
on the extracted leaves and described under Model.

| figure | high gain | low gain | limit |
|---|---|---|---|
| S21 at 2.44 GHz | 22.1 dB | 11.2 dB | at least 14 dB (high gain) |
| gain step | 10.8 dB | | 8 to 14 dB |
| tone gain into the mixer input, settled | 21.7 dB | 11.5 dB | at least 14 dB (high gain) |
| noise figure at 2.44 GHz | 2.81 dB | | at most 4.5 dB |
| largest S11, 2.40 to 2.48 GHz | -16.9 dB | -17.3 dB | at most -8 dB |
| largest S22, 2.40 to 2.48 GHz | -13.0 dB | -9.4 dB | |
| smallest K, 0.1 to 10 GHz | 6.1 | 12.0 | above 1 |
| largest \|Delta\|, 0.1 to 10 GHz | 0.992 | 0.992 | below 1 |
| wake-up, worst of three wakes | 396 ns | 412 ns | at most 1000 ns |
| power, reference included | 8.61 mW | | at most 12 mW |
| model S21 less the transistors' | 0.071 dB, the larger of both ranges | | at most 0.5 dB (every corner) |
| IIP3 per tone, two-tone fit | -19.1 dBm | -21.5 dBm | low gain at least -10 dBm (stretch, from the model) |

The corners, from the same run:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| S21, high gain (dB) | 22.1 | 18.0 | 21.8 | 21.9 | 26.3 |
| gain step (dB) | 10.83 | 10.09 | 9.43 | 12.50 | 11.84 |
| noise figure (dB) | 2.81 | 3.94 | 2.31 | 3.23 | 1.91 |
| largest S11, high gain (dB) | -16.9 | -19.9 | -25.1 | -12.2 | -11.2 |
| largest S11, low gain (dB) | -17.3 | -19.1 | -23.4 | -13.6 | -12.8 |
| smallest K, high gain | 6.13 | 7.27 | 6.10 | 5.48 | 2.85 |
| worst wake, high gain (ns) | 396 | 335 | 506 | 346 | 334 |
| worst wake, low gain (ns) | 412 | 430 | 419 | 356 | 351 |
| tone gain, high gain (dB) | 21.7 | 17.0 | 20.8 | 22.1 | 25.9 |

The asleep current, judged at ff_hot, is 0.080 uA with HG low and 0.077 uA with HG high. Over 20
fixed-seed mismatch samples at tt the run gives S21 from 21.2 to 22.7 dB, a gain step from 10.4 to
11.7 dB and power from 7.7 to 9.4 mW. `make mismatch` (runs/mismatch.md) gives the gain step at
ss_cold, the corner where it is smallest, from 8.95 to 10.43 dB over 20 samples.

The stage currents track within -15 to +21 % of typical, from `make currents`:

| current (mA) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| stage one | 2.39 | 2.28 | 2.13 | 2.65 | 2.57 |
| stage two, high gain | 0.818 | 0.723 | 0.702 | 0.932 | 0.965 |
| stage three | 1.15 | 0.979 | 0.972 | 1.33 | 1.39 |
| bias, reference included | 0.422 | 0.372 | 0.327 | 0.463 | 0.449 |
| power (mW) | 8.61 | 7.05 | 6.69 | 10.6 | 10.6 |

At the five corner crossings (`make crossings`, runs/crossings.md) every locked row is met too.
The thinnest margin is the gain step at ff, 1.98 V and -40 C with res and cap high, 8.08 dB
against the 8 dB minimum, because that corner pairs the strongest transistors with the weakest
shunt.

The flat extraction of the whole drawn core (`signoff run signoff/lna_core.toml`, its own wiring in
place of the estimates) gives S21 of 21.9, 17.8 and 26.0 dB at tt, ss_hot and ff_cold, within
0.3 dB of the leaf-by-leaf figures above. S22 in low gain reaches -4.7 dB at ff_hot and ff_cold,
which no row judges.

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
| wake-up | a 10 kHz test current on IREF, and a 5 % step of the reference | the Elmore delay of each held node, and the slowest one charging from 0 V to within the voltage that costs 1 dB, tau ln(V / dV_1dB) |
| compression | 20 ns single tones at two amplitudes, with the stage's drain shorted | each transconductance's a3/a1, cascaded as 1/A^2 = sum of A_before^2 / A_IIP3^2 at each stage's input, referred to the 50 ohm source |

S21 is then 2 V(G1)/V(emf) times the three stage gains times the output section. The bench also runs
the whole chain as the sparam bench drives it, and s21_err_db is the larger difference of the two
ranges. The chain's S21 in high gain equals the sparam bench's at every corner. These figures are
from `signoff sim signoff/dapwing.toml model --corner tt,ss_hot,ss_cold,ff_hot,ff_cold` on the
extracted leaves, and the transistor columns from the sign-off run:

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| S21 high gain, sparam bench (dB) | 22.06 | 17.99 | 21.75 | 21.85 | 26.30 |
| S21 high gain, whole chain in the model bench (dB) | 22.06 | 17.99 | 21.75 | 21.85 | 26.30 |
| S21 high gain, model (dB) | 22.13 | 18.02 | 21.79 | 21.85 | 26.34 |
| S21 low gain, whole chain (dB) | 11.23 | 7.90 | 12.32 | 9.35 | 14.46 |
| S21 low gain, model (dB) | 11.20 | 7.88 | 12.30 | 9.29 | 14.41 |
| s21_err_db, at most 0.5 dB (dB) | 0.071 | 0.029 | 0.036 | 0.061 | 0.049 |
| NF high gain, transistors (dB) | 2.81 | 3.94 | 2.31 | 3.23 | 1.91 |
| NF high gain, model (dB) | 2.79 | 3.93 | 2.30 | 3.23 | 1.90 |
| slowest held node | stage one's gate | stage one's gate | stage three's gate | stage one's gate | stage one's gate |
| its time constant (ns) | 76 | 111 | 222 | 61 | 56 |
| wake-up, model (ns) | 328 | 487 | 950 | 259 | 237 |
| worst wake, high gain, transistors (ns) | 396 | 335 | 506 | 346 | 334 |

The noise model agrees because Friis is exact with available gains, so what it adds is the split:
at tt, stage one's noise factor against its source is 1.53 dB, stage two's 4.15 dB and stage
three's 2.10 dB, and Lg's loss alone is 0.91 dB. The wake-up model is rough, 25 % short at the fast
corners and up to 88 % long at ss_cold. It charges the whole gain change of the reference step to
the slowest node, and it treats a large-signal charge from 0 V as one exponential.

### IIP3

The model's IIP3 sits beside the two-tone IIP3 that `make iip3` records in runs/iip3.csv. That
target runs two equal tones at 2.440 and 2.441 GHz from 50 ohm into the mixer-input load at three
levels per range (-40 to -50 dBm per tone in high gain, -45 to -55 dBm in low gain) on the
extracted leaves, and reads the tones by FFT over two whole 1 us beat periods. The recorded figure
is the fit of slope-1 and slope-3 lines over the three levels. Figures in dBm per tone, from the
model bench run above and the `make iip3` run of 2026-12-23:

| range | figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| high gain | model | -20.12 | -17.71 | -20.68 | -20.16 | -23.94 |
| high gain | two-tone | -19.07 | -17.38 * | -19.67 | -21.67 * | -23.89 |
| high gain | model less two-tone | -1.05 | -0.33 | -1.02 | +1.50 | -0.05 |
| low gain | model | -21.29 | -19.70 | -22.40 | -19.77 | -23.38 |
| low gain | two-tone | -21.45 | -19.90 | -22.21 | -20.32 | -23.64 |
| low gain | model less two-tone | +0.16 | +0.20 | -0.19 | +0.55 | +0.26 |

In high gain at ss_hot and ff_hot (marked *) the IM3 slope over the three levels is 2.32 and 2.25,
outside the 2.7 to 3.3 that the record accepts, so those two fits are marked failed in runs/iip3.csv
and `make iip3` exits non-zero. At ff_hot a fifth-order product stays near -84 dBm at all three
levels, and a probe at ss_hot (a copy of the deck, not kept) found such products at D1 already. We
have not found their cause. Every other fit has a slope of 2.88 to 3.09, and every run passed its
own checks.

The stretch row iip3_lg_stretch asks for -10 dBm in low gain, and the model gives -19.7 to
-23.4 dBm, so it is missed by 9.7 to 13.4 dB. Stage two's transconductance sets it. Stage one keeps
its full gain in both ranges, so D1 sees 23 times the incident wave at tt, and stage two's
intercept of 0.64 V at D1 refers to 28 mV (-21 dBm) at the input. Reaching -10 dBm would need
2.3 V at D1, beyond the supply. A step ahead of stage one would cost the noise figure that the
high-gain rows need.
## Layout

The core is drawn in Magic by one script, layout/lna_core.tcl, from the kit's device generators
(`make layout` writes the cells and build/layout/lna_core.gds). It is 442.6 x 243.0 um, or
0.108 mm2, without the coils. The picture is drawn from that GDS by `make picture`
(layout/picture.py with KLayout's Python module).

![lna_core](doc/lna_core.png)

The signal runs left to right along the bottom edge, which faces the coils: G1 and S1 on the left
edge, D1, D2 and D3 on the bottom edge and RFOUT on the right. The bias sits above stage one,
whose mirror ratio matters most, and lna_pdn with its MIM arrays sits above stages two and three,
with the footers Mf2 and Mf3 and their bypass right above M3 and M4. The VSS pin is at stage
three. Stage three, the footers and stage two return on one met5 bus, and stage one and the bias
reach the pin on a met5 strap of their own. That strap is about 330 um long and 2.5 um wide, and
its inductance, 0.35 nH by a hand estimate (Grover's formula for a flat bar), is in the
return of stage one and the bias alone. spice/lna_core.spice carries it, because the C-only
extraction cannot.

Every bench simulates the C-only extraction of every leaf (signoff/dapwing.toml), with
spice/lna_core.spice above them carrying the inter-cell wire loads as drawn (the flat extraction
of lna_core less the leaves' own). signoff/lna_core.toml checks DRC (Magic and KLayout) and LVS
of the six leaves and of lna_core, and S21 in high gain on the flat extraction of the whole core.

## Pins

| pin | direction | use |
|---|---|---|
| RFIN | input | 50 ohm RF input, through Lg |
| RFOUT | output | 50 ohm RF output, DC-blocked |
| EN | input | 1 awake, 0 asleep (CMOS levels from a kit buffer) |
| HG | input | 1 high gain, 0 low gain |
| IREF | input | 50 uA reference current, sunk to VSS |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | must reach the board ground through at most 0.1 nH |
| GND | ground | board ground, where Ls returns on its own path (the drawn core's S1 pin carries Ls) |

The reference may be switched off while EN is low, because the IP then holds the IREF pin low.
It must be on and settled at 50 uA at least 200 ns before EN rises, which is the lead time the
wake-up benches use.

The ground limit comes from the output current, which returns through the VSS connection. When Ls
also returned through VSS, a 1 nH bond wire there made the amplifier oscillate in high gain. With
the tank VDD pads, the input ground pad, their bonds and coupling, K in high gain at ff_cold falls
from 27.3 with 0.1 nH on each ground bond to 3.55 at 0.3 nH and 1.57 at 0.5 nH, and S11 rises
from -15.7 to -10.9 dB (`make vss`, runs/vss.md, extracted leaves). The kick shows what K does
not: in high gain the drains oscillate near 28 GHz at ff_cold for every bond from 0.2 to 0.5 nH,
and at the ff crossing for 0.2 and 0.3 nH, while low gain rings down by more than 60 dB. With L1
returned to the board's supply instead of its own VDD pad, K in high gain is 0.56 at ff_cold.

| EN | HG | state |
|---|---|---|
| 1 | 1 | high gain, stage two at 0.82 mA and the shunt off |
| 1 | 0 | low gain, stage two at 0.31 mA and the shunt on |
| 0 | either | asleep, IREF held low, M2's gate at ground, footers open, bias caps held |

The stage-two currents are at tt on the extracted leaves: high gain from `make currents`, low gain
from the power bench run once with HG held low (a copy of the deck, not kept).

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
| `make mismatch` | the sparam bench at ss_cold over 20 mismatch samples | runs/mismatch.md |
| `make crossings` | every bench at the five corner crossings (runs/crossings.toml) | runs/crossings.md |
| `make vss` | the sparam and kick benches at ff_cold and ff_cold_rchigh against the ground bonds (0.1 to 0.5 nH), and with L1 returned to the board's supply | runs/vss.md |
| `make iip3` | two-tone transients at every corner in both ranges (runs/iip3.toml) | runs/iip3.csv |
| `make touchstone` | the sparam bench at every corner, written as .s2p files into build/touchstone | |
| `make plots` | the datasheet's plots in doc/ from a sign-off run's raw files (RUN=folder) | |
| `make picture` | the core's picture, doc/lna_core.png, from the built GDS | |

## Benches

Every bench is an ngspice deck in benches/ that includes benches/board.spice. The board feeds VDD
through 1 nH and 0.2 ohm, returns VSS through 0.1 nH and 0.2 ohm, returns Ls straight to the board
ground, drives EN and HG from sky130_fd_sc_hd__buf_2 buffers on the same supply, and sources the
50 uA reference from the supply so that it ramps with it. The measurement code is the Python
package `dapwing`, which reads the binary raw files each deck writes.

| bench | what it runs | figures |
|---|---|---|
| sparam | AC with each 50 ohm port driven in turn, 2.40 to 2.48 GHz and 0.1 to 10 GHz, both ranges | s21_hg_db, s21_lg_db, gain_step_db, s11_hg_db, s11_lg_db, s22_hg_db, s22_lg_db, k_hg_min, k_lg_min, delta_hg_max, delta_lg_max |
| noise | .noise at 2.44 GHz in high gain with noiseless port resistors, F referred to 290 K | nf_hg_db, and f_added_BLOCK for each block's share of F - 1 |
| wakeup_hg, wakeup_lg | -40 dBm tone into the mixer input (50 ohm and 0.15 pF) around a long-sleep wake with the held nodes started at 0 V, a warm wake after 2 us asleep, and a wake after a supply ramp | wake_ns, gain_db, and each wake's own figures |
| standby | a wake, then EN low and the reference off, mean current 5 to 10 us later with HG low, then with HG high | i_vdd_ua |
| power | EN and HG high, no tone, supply power once settled, and each stage's current in its drain coil | p_hg_mw, i_stage1_ma, i_stage2_ma, i_stage3_ma, i_bias_ma |
| model | a command bench: the block runs, the fit and the cascade of the Model section, and the whole chain | s21_err_db, iip3_lg_dbm, iip3_hg_dbm, chain and model S21, model NF and wake-up, and the fitted parts |
| kick | EN and HG high from the DC point, no tone, a 200 uA step with a 50 ps edge into RFIN, 300 ns after it, then the same in low gain | ringdown_db, and each drain's own fall as ringdown_hg_d1_db to ringdown_lg_d3_db |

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
| xschem/ | the six leaf cells (lna_stage1, lna_stage2, lna_stage3, lna_gain_switch, lna_bias, lna_pdn) |
| spice/ | lna_core (the cells wired, with the inter-cell wire loads and the input-side VSS strap), dapwing_lna (the core and its coils, with the board ground GND for Ls), the coil model |
| layout/ | the Magic script that draws the core, and the script that draws its picture |
| benches/ | the ngspice decks and the board around the IP |
| dapwing/ | measurement code, the model (model.py) and its bench (modelbench.py) |
| tests/ | tests of the measurement code, with their decks in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| runs/ | the records of the runs outside CI, and the crossing corners' configuration |
| doc/ | the datasheet and its plots, design notes, the design review table, bench run times and the layout picture |
