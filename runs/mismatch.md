# Mismatch at ff_cold_rchigh

Written by `make mismatch` on 2026-12-24. Command: `signoff sim runs/crossings.toml sparam --corner ff_cold_rchigh --samples 20`, which
exited with status 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 26.761 | dB | ff_cold_rchigh | 26.761 | 26.761 | met |
| S21 at 2.44 GHz, high gain, over fixed-seed mismatch (bias mirrors) | at least 14 | 25.635 | dB | ff_cold_rchigh sample 15 | 25.635 | 27.431 | met |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 9.8265 | dB | ff_cold_rchigh | 9.8265 | 9.8265 | met |
| gain step over fixed-seed mismatch (bias mirrors) | at least 8, at most 14 | 9.1642 | dB | ff_cold_rchigh sample 20 | 9.1642 | 10.919 | met |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -16.561 | dB | ff_cold_rchigh | -16.561 | -16.561 | met |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -24.918 | dB | ff_cold_rchigh | -24.918 | -24.918 | met |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 2.8658 |  | ff_cold_rchigh | 2.8658 | 2.8658 | met |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 8.8886 |  | ff_cold_rchigh | 8.8886 | 8.8886 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99226 |  | ff_cold_rchigh | 0.99226 | 0.99226 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99226 |  | ff_cold_rchigh | 0.99226 | 0.99226 | met |
| largest S22 from 2.40 to 2.48 GHz, high gain, 50 ohm ports | at most -10 | -8.9364 | dB | ff_cold_rchigh | -8.9364 | -8.9364 | missed |
| largest S22 from 2.40 to 2.48 GHz, low gain, 50 ohm ports | at most -10 | -13.123 | dB | ff_cold_rchigh | -13.123 | -13.123 | met |
| S21 at 2.44 GHz in the linear range, LIN and HG high, 50 ohm ports | at least -3, at most 12 | 8.1912 | dB | ff_cold_rchigh | 8.1912 | 8.1912 | met |
| largest S11 from 2.40 to 2.48 GHz in the linear range | at most -8 | -20.191 | dB | ff_cold_rchigh | -20.191 | -20.191 | met |
| smallest Rollet K from 0.1 to 10 GHz in the linear range | at least 1.5 | 21.72 |  | ff_cold_rchigh | 21.72 | 21.72 | met |
| smallest Rollet K from 0.1 to 10 GHz in the lowest state, LIN high and HG low | at least 1.5 | 113.99 |  | ff_cold_rchigh | 113.99 | 113.99 | met |

Spread over the samples, as signoff printed it:

```
sparam ff_cold_rchigh mismatch: s21_hg_db=25.635..27.431(sigma 0.493)
s21_lg_db=15.316..18.267(sigma 0.831)
gain_step_db=9.1642..10.919(sigma 0.434)
s11_hg_db=-17.339..-16.145(sigma 0.341)
s11_lg_db=-26.372..-23.131(sigma 0.855)
k_hg_min=2.643..3.3934(sigma 0.206)
k_lg_min=7.9103..10.321(sigma 0.691)
delta_hg_max=0.99205..0.99247(sigma 0.000121)
delta_lg_max=0.99205..0.99246(sigma 0.000121)
s22_hg_db=-9.2875..-8.6284(sigma 0.19)
s22_lg_db=-13.758..-12.109(sigma 0.445)
s21_lin_db=6.6501..9.1547(sigma 0.668)
s11_lin_db=-22.163..-17.067(sigma 1.39)
s22_lin_db=-9.8592..-9.4263(sigma 0.129)
k_lin_min=19.49..25.662(sigma 1.61)
delta_lin_max=0.99204..0.99245(sigma 0.000121)
s21_lowest_db=-10.84..-6.0791(sigma 1.32)
s11_lowest_db=-20.711..-16.15(sigma 1.27)
s22_lowest_db=-12.54..-11.16(sigma 0.376)
k_lowest_min=101.25..123.68(sigma 6.68)
delta_lowest_max=0.99204..0.99245(sigma 0.000121)
```
