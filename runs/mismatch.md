# Mismatch at ss_cold

Written by `make mismatch` on 2026-12-23. Command: `signoff sim signoff/dapwing.toml sparam --corner ss_cold --samples 20`, which
exited with status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 21.618 | dB | ss_cold | 21.618 | 21.618 | met |
| S21 at 2.44 GHz, high gain, over fixed-seed mismatch (bias mirrors) | at least 14 | 20.601 | dB | ss_cold sample 15 | 20.601 | 22.44 | met |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 9.5957 | dB | ss_cold | 9.5957 | 9.5957 | met |
| gain step over fixed-seed mismatch (bias mirrors) | at least 8, at most 14 | 9.1148 | dB | ss_cold sample 12 | 9.1148 | 10.607 | met |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -24.863 | dB | ss_cold | -24.863 | -24.863 | met |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -23.037 | dB | ss_cold | -23.037 | -23.037 | met |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 6.4322 |  | ss_cold | 6.4322 | 6.4322 | met |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 7.5908 |  | ss_cold | 7.5908 | 7.5908 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99195 |  | ss_cold | 0.99195 | 0.99195 | met |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99195 |  | ss_cold | 0.99195 | 0.99195 | met |
