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

The coils Lg, Ls, L1, L2 and L3 are off-chip parts, each modelled as an inductor with the series
resistance that gives Q = 8 at 2.44 GHz. Ls returns to the board ground (GND), not to VSS, for the
reason given under Pins.

## Results

Figures from `make tt` (runs in build/tt), on the schematic at tt, 1.8 V and 27 C, with the board
described under Benches. Nothing has been extracted from a layout yet.

| figure | high gain | low gain | limit |
|---|---|---|---|
| S21 at 2.44 GHz | 22.0 dB | 11.7 dB | at least 14 dB (high gain) |
| gain step | 10.3 dB | | 8 to 14 dB |
| tone gain into the mixer input, settled | 21.9 dB | 11.8 dB | at least 14 dB (high gain) |
| noise figure at 2.44 GHz | 2.82 dB | | at most 4.5 dB |
| largest S11, 2.40 to 2.48 GHz | -21.7 dB | -22.7 dB | at most -8 dB |
| largest S22, 2.40 to 2.48 GHz | -13.3 dB | -10.9 dB | |
| smallest K, 0.1 to 10 GHz | 12.3 | 33.5 | above 1 |
| largest \|Delta\|, 0.1 to 10 GHz | 0.992 | 0.992 | below 1 |
| wake-up, worst of three wakes | 386 ns | 399 ns | at most 1000 ns |
| power, reference included | 8.28 mW | | at most 12 mW |
| supply current asleep | 0.047 uA | | |

The sign-off run (`signoff run signoff/dapwing.toml`, schematic, runs in build/signoff/dapwing)
meets every binding row at all five corners. Its spread is in the next table, and the asleep
current, which the specification judges at ff_hot, is 0.070 uA there with HG high and
0.064 uA with HG low.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| S21, high gain (dB) | 22.0 | 18.1 | 21.3 | 22.0 | 29.6 |
| gain step (dB) | 10.3 | 10.4 | 8.2 | 10.6 | 9.1 |
| noise figure (dB) | 2.82 | 3.86 | 2.32 | 3.31 | 1.97 |
| largest S11, high gain (dB) | -21.7 | -19.9 | -19.5 | -14.5 | -12.8 |
| smallest K, high gain | 12.3 | 17.7 | 12.5 | 10.4 | 3.9 |
| worst wake, low gain (ns) | 399 | 361 | 518 | 348 | 346 |

Over 20 fixed-seed mismatch samples at tt the same run gives S21 from 20.7 to 22.6 dB, a gain step
from 9.7 to 11.5 dB and power from 7.0 to 8.7 mW. The gain step at ss_cold has the least margin,
and S22 in low gain reaches -4.9 dB at ff_hot, which no row judges. The mirror legs of stages two
and three do not track at ff_cold, where the two stages draw 1.37 and 2.17 mA and supply power
reaches 12.2 mW (`signoff sim signoff/dapwing.toml power --corner ff_cold`, schematic). The power
row is judged at tt only. The corners are not closed yet
(see signoff/pending).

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

The ground limits come from the output current, which returns through the VSS connection. When Ls
also returned through VSS, a 1 nH bond wire there made the amplifier oscillate in high gain. With Ls
on its own return, K at ff_cold is 3.9 with 0.1 nH on VSS and falls to 1.5 at 0.2 nH (`signoff sim
signoff/dapwing.toml sparam --corner ff_cold --at lvss=0.1n,0.2n`, schematic). An exposed pad
with downbonds meets the 0.1 nH.

| EN | HG | state |
|---|---|---|
| 1 | 1 | high gain, stage two at 0.8 mA and the shunt off |
| 1 | 0 | low gain, stage two at 0.27 mA and the shunt on |
| 0 | either | asleep, IREF held low, M2's gate at ground, footers open, bias caps held |

## Building and running

The project needs the tools of the chip machine (ngspice, xschem, the SKY130 PDK under PDK_ROOT) and
`signoff`, the project's sign-off command. The Python packages listed in pyproject.toml are
installed by the make targets.

```
make tt      # netlists, then every bench at the typical corner and their table
make test    # the measurement code's tests
```

`make signoff` runs `signoff run signoff/dapwing.toml`, which CI runs on every landing with
`.ci/run`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is in signoff/pending.

## Benches

Every bench is an ngspice deck in benches/ that includes benches/board.spice. The board feeds VDD
through 1 nH and 0.2 ohm, returns VSS through 0.1 nH and 0.2 ohm, returns Ls straight to the board
ground, drives EN and HG from
sky130_fd_sc_hd__buf_2 buffers on the same supply, and sources the 50 uA reference from the supply
so that it ramps with it. The measurement code is the Python package `dapwing`, which reads the
binary raw files each deck writes.

| bench | what it runs | figures |
|---|---|---|
| sparam | AC with each 50 ohm port driven in turn, 2.40 to 2.48 GHz and 0.1 to 10 GHz, both ranges | s21_hg_db, s21_lg_db, gain_step_db, s11_hg_db, s11_lg_db, s22_hg_db, s22_lg_db, k_hg_min, k_lg_min, delta_hg_max, delta_lg_max |
| noise | .noise at 2.44 GHz in high gain with noiseless port resistors, F referred to 290 K | nf_hg_db, and f_added_BLOCK for each block's share of F - 1 |
| wakeup_hg, wakeup_lg | -40 dBm tone into the mixer input (50 ohm and 0.15 pF) around a long-sleep wake from the DC operating point, a warm wake after 2 us asleep, and a wake after a supply ramp | wake_ns, gain_db, and each wake's own figures |
| standby | a wake, then EN low and the reference off, mean current 5 to 10 us later with HG low, then with HG high | i_vdd_ua |
| power | EN and HG high, no tone, supply power once settled | p_hg_mw |

The wake time is the last instant the output envelope lies outside 1 dB of its final value, where
final is the mean over the last 100 ns of a 2 us awake interval. The measurement refuses a wake whose
final is less than 20 dB above the envelope just before EN rose, two finals of one bench more than
0.5 dB apart, and a final that still moved by more than 0.1 dB over its last 500 ns.

## Files

| folder | contents |
|---|---|
| xschem/ | the six leaf cells (lna_stage1, lna_stage2, lna_stage3, lna_gain_switch, lna_bias, lna_pdn) |
| spice/ | lna_core (the cells wired), dapwing_lna (the core and its coils, with the board ground GND for Ls), the coil model |
| benches/ | the ngspice decks and the board around the IP |
| dapwing/ | measurement code |
| tests/ | tests of the measurement code, with their decks in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and bench run times |
