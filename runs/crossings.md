# Corner crossings

Written by `make crossings` on 2026-12-23. Command: `signoff sim runs/crossings.toml sparam noise wakeup_hg wakeup_lg standby power --corner ss_cold_rclow,ff_hot_lowvdd_rchigh,ff_cold_rchigh,tt_rclow,tt_rchigh --samples 0`, which
exited with status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole amplifier, enabled, amplifies a -40 dBm 2.44 GHz tone from 50 ohm into the mixer-input model (settled gain, high gain) | at least 14 | 18.011 | dB | ff_hot_lowvdd_rchigh | 18.011 | 24.091 | met on the schematic |
| the same tone gain at every corner | at least 14 | 18.011 | dB | ff_hot_lowvdd_rchigh | 18.011 | 24.091 | met on the schematic |
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 18.423 | dB | ff_hot_lowvdd_rchigh | 18.423 | 24.628 | met on the schematic |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 8.7323 | dB | ff_cold_rchigh | 8.7323 | 12.039 | met on the schematic |
| noise figure at 2.44 GHz, high gain, from .noise, source at 290 K | at most 4.5 | 3.5318 | dB | ff_hot_lowvdd_rchigh | 1.9679 | 3.5318 | met on the schematic |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -14.102 | dB | ss_cold_rclow | -20.891 | -14.102 | met on the schematic |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -14.472 | dB | ss_cold_rclow | -22.492 | -14.472 | met on the schematic |
| enable edge to output envelope of a -40 dBm 2.44 GHz tone within 1 dB of final, high gain; the worst of a long-sleep, a power-up and a warm wake | at most 1000 | 460.96 | ns | ff_cold_rchigh | 315.56 | 460.96 | met on the schematic |
| the same, low gain | at most 1000 | 473.03 | ns | ff_cold_rchigh | 311.07 | 473.03 | met on the schematic |
| delivered supply current with enable low and the reference input off, after a wake, the larger over both gain-pin levels | at most 2 | 0.072821 | uA | ff_hot_lowvdd_rchigh | 0.034613 | 0.072821 | met on the schematic |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 9.9313 |  | ff_cold_rchigh | 9.9313 | 24.99 | met on the schematic |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 26.883 |  | ff_cold_rchigh | 26.883 | 40.381 | met on the schematic |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99295 |  | ff_hot_lowvdd_rchigh | 0.99053 | 0.99295 | met on the schematic |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99295 |  | ff_hot_lowvdd_rchigh | 0.99053 | 0.99295 | met on the schematic |
| noise figure at 2.44 GHz, high gain, typical | at most 3.5 | 3.5318 | dB | ff_hot_lowvdd_rchigh | 1.9679 | 3.5318 | missed on the schematic (stretch) |
