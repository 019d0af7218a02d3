# Mismatch at ff_cold_rchigh

Written by `make mismatch` on 2026-12-23. Command: `signoff sim runs/crossings.toml sparam --corner ff_cold_rchigh --samples 20`, which
exited with status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 27.375 | dB | ff_cold_rchigh | 27.375 | 27.375 | met |
| S21 at 2.44 GHz, high gain, over fixed-seed mismatch (bias mirrors) | at least 14 | 26.609 | dB | ff_cold_rchigh sample 16 | 26.609 | 27.976 | met |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 9.8773 | dB | ff_cold_rchigh | 9.8773 | 9.8773 | met |
| gain step over fixed-seed mismatch (bias mirrors) | at least 8, at most 14 | 9.3988 | dB | ff_cold_rchigh sample 6 | 9.3988 | 10.786 | met |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -15.598 | dB | ff_cold_rchigh | -15.598 | -15.598 | met |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -24.037 | dB | ff_cold_rchigh | -24.037 | -24.037 | met |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 2.7084 |  | ff_cold_rchigh | 2.7084 | 2.7084 | met |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 8.4117 |  | ff_cold_rchigh | 8.4117 | 8.4117 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99235 |  | ff_cold_rchigh | 0.99235 | 0.99235 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99235 |  | ff_cold_rchigh | 0.99235 | 0.99235 | met |

Spread over the samples, as signoff printed it:

```
sparam ff_cold_rchigh mismatch: s21_hg_db=26.609..27.976(sigma 0.394)
s21_lg_db=16.293..18.142(sigma 0.622)
gain_step_db=9.3988..10.786(sigma 0.372)
s11_hg_db=-16.192..-15.128(sigma 0.271)
s11_lg_db=-25.668..-21.427(sigma 1.03)
k_hg_min=2.4995..3.0476(sigma 0.152)
k_lg_min=7.8946..9.4307(sigma 0.495)
delta_hg_max=0.99219..0.99245(sigma 5.88e-05)
delta_lg_max=0.99219..0.99245(sigma 5.88e-05)
s22_hg_db=-11.067..-10.006(sigma 0.311)
s22_lg_db=-17.555..-16.01(sigma 0.522)
```
