# Corner crossings

Written by `make crossings` on 2026-12-23. Command: `signoff sim runs/crossings.toml sparam noise wakeup_hg wakeup_lg standby power kick --corner ss_cold_rclow,ff_hot_lowvdd_rchigh,ff_cold_rchigh,tt_rclow,tt_rchigh --samples 0`, which
exited with status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the whole amplifier, enabled, amplifies a -40 dBm 2.44 GHz tone from 50 ohm into the mixer-input model (settled gain, high gain) | at least 14 | 19.595 | dB | ss_cold_rclow | 19.595 | 26.833 | met |
| the same tone gain at every corner | at least 14 | 19.595 | dB | ss_cold_rclow | 19.595 | 26.833 | met |
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 17.961 | dB | ss_cold_rclow | 17.961 | 27.375 | met |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 9.8773 | dB | ff_cold_rchigh | 9.8773 | 11.46 | met |
| noise figure at 2.44 GHz, high gain, from .noise, source at 290 K | at most 4.5 | 3.484 | dB | ff_hot_lowvdd_rchigh | 1.9516 | 3.484 | met |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -13.469 | dB | ss_cold_rclow | -17.377 | -13.469 | met |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -14.465 | dB | ss_cold_rclow | -24.037 | -14.465 | met |
| enable edge to output envelope of a -40 dBm 2.44 GHz tone within 1 dB of final, high gain; the worst of a long-sleep, a power-up and a warm wake | at most 1000 | 468.1 | ns | tt_rchigh | 319.45 | 468.1 | met |
| the same, low gain | at most 1000 | 485.11 | ns | ff_cold_rchigh | 332.37 | 485.11 | met |
| delivered supply current with enable low and the reference input off, after a wake, the larger over both gain-pin levels | at most 2 | 0.082918 | uA | ff_hot_lowvdd_rchigh | 0.041322 | 0.082918 | met |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 2.7084 |  | ff_cold_rchigh | 2.7084 | 5.9345 | met |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 8.4117 |  | ff_cold_rchigh | 8.4117 | 17.014 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99284 |  | ff_hot_lowvdd_rchigh | 0.99043 | 0.99284 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99284 |  | ff_hot_lowvdd_rchigh | 0.99043 | 0.99284 | met |
| noise figure at 2.44 GHz, high gain, typical | at most 3.5 | 3.484 | dB | ff_hot_lowvdd_rchigh | 1.9516 | 3.484 | met (stretch) |
| smallest fall of the RF ringing envelope at D1, D2 and D3 over the 300 ns after a current step into RFIN, both gain ranges, no tone | at least 20 | 62.135 | dB | ss_cold_rclow | 62.135 | 62.984 | met |
