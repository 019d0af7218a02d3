# Mismatch at ss_cold

Written by `make mismatch` on 2026-12-23. Command: `signoff sim signoff/dapwing.toml sparam --corner ss_cold --samples 20`, which
exited with status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 21.752 | dB | ss_cold | 21.752 | 21.752 | met |
| S21 at 2.44 GHz, high gain, over fixed-seed mismatch (bias mirrors) | at least 14 | 20.727 | dB | ss_cold sample 15 | 20.727 | 22.576 | met |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 9.4325 | dB | ss_cold | 9.4325 | 9.4325 | met |
| gain step over fixed-seed mismatch (bias mirrors) | at least 8, at most 14 | 8.9466 | dB | ss_cold sample 12 | 8.9466 | 10.433 | met |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -25.092 | dB | ss_cold | -25.092 | -25.092 | met |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -23.397 | dB | ss_cold | -23.397 | -23.397 | met |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 6.0998 |  | ss_cold | 6.0998 | 6.0998 | met |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 9.0332 |  | ss_cold | 9.0332 | 9.0332 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99194 |  | ss_cold | 0.99194 | 0.99194 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99194 |  | ss_cold | 0.99194 | 0.99194 | met |

Spread over the samples, as signoff printed it:

```
sparam ss_cold mismatch: s21_hg_db=20.727..22.576(sigma 0.546)
s21_lg_db=10.839..13.139(sigma 0.78)
gain_step_db=8.9466..10.433(sigma 0.4)
s11_hg_db=-26.645..-20.954(sigma 1.37)
s11_lg_db=-24.495..-20.346(sigma 1.08)
k_hg_min=5.4485..6.9957(sigma 0.45)
k_lg_min=8.0335..9.9242(sigma 0.503)
delta_hg_max=0.99176..0.99206(sigma 6.87e-05)
delta_lg_max=0.99176..0.99206(sigma 6.86e-05)
s22_hg_db=-15.414..-12.94(sigma 0.668)
s22_lg_db=-22.534..-20.507(sigma 0.611)
```
