# Corner crossings

Written by `make crossings` on 2026-12-23. Command: `signoff sim runs/crossings.toml sparam noise wakeup_hg wakeup_lg standby power --corner ss_cold_rclow,ff_hot_lowvdd_rchigh,ff_cold_rchigh,tt_rclow,tt_rchigh --samples 0`, which
exited with status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole amplifier, enabled, amplifies a -40 dBm 2.44 GHz tone from 50 ohm into the mixer-input model (settled gain, high gain) | at least 14 | 19.551 | dB | ff_hot_lowvdd_rchigh | 19.551 | 25.45 | met |
| the same tone gain at every corner | at least 14 | 19.551 | dB | ff_hot_lowvdd_rchigh | 19.551 | 25.45 | met |
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 20.447 | dB | ff_hot_lowvdd_rchigh | 20.447 | 26.251 | met |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 8.0789 | dB | ff_cold_rchigh | 8.0789 | 12.363 | met |
| noise figure at 2.44 GHz, high gain, from .noise, source at 290 K | at most 4.5 | 3.4742 | dB | ff_hot_lowvdd_rchigh | 1.9264 | 3.4742 | met |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -12.514 | dB | ss_cold_rclow | -22.264 | -12.514 | met |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -13.466 | dB | ss_cold_rclow | -25.617 | -13.466 | met |
| enable edge to output envelope of a -40 dBm 2.44 GHz tone within 1 dB of final, high gain; the worst of a long-sleep, a power-up and a warm wake | at most 1000 | 476.74 | ns | tt_rchigh | 319.66 | 476.74 | met |
| the same, low gain | at most 1000 | 489.45 | ns | tt_rchigh | 333.82 | 489.45 | met |
| delivered supply current with enable low and the reference input off, after a wake, the larger over both gain-pin levels | at most 2 | 0.082904 | uA | ff_hot_lowvdd_rchigh | 0.041314 | 0.082904 | met |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 2.8205 |  | ff_cold_rchigh | 2.8205 | 8.0283 | met |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 9.4536 |  | ff_cold_rchigh | 9.4536 | 14.825 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99291 |  | ff_hot_lowvdd_rchigh | 0.99049 | 0.99291 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99291 |  | ff_hot_lowvdd_rchigh | 0.99049 | 0.99291 | met |
| noise figure at 2.44 GHz, high gain, typical | at most 3.5 | 3.4742 | dB | ff_hot_lowvdd_rchigh | 1.9264 | 3.4742 | met (stretch) |
