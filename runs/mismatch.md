# Mismatch at ss_cold

Written by `make mismatch` on 2026-12-23. Command: `signoff sim signoff/dapwing.toml sparam --corner ss_cold --samples 20`, which
exited with status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz, high gain, 50 ohm ports | at least 14 | 20.47 | dB | ss_cold | 20.47 | 20.47 | met on the schematic |
| S21 at 2.44 GHz, high gain, over fixed-seed mismatch (bias mirrors) | at least 14 | 19.654 | dB | ss_cold sample 8 | 19.654 | 21.221 | met on the schematic |
| S21 high gain less S21 low gain, at 2.44 GHz | at least 8, at most 14 | 9.1424 | dB | ss_cold | 9.1424 | 9.1424 | met on the schematic |
| gain step over fixed-seed mismatch (bias mirrors) | at least 8, at most 14 | 8.5725 | dB | ss_cold sample 12 | 8.5725 | 9.8996 | met on the schematic |
| largest S11 over 2.40 to 2.48 GHz, high gain | at most -8 | -20.874 | dB | ss_cold | -20.874 | -20.874 | met on the schematic |
| largest S11 over 2.40 to 2.48 GHz, low gain | at most -8 | -22.77 | dB | ss_cold | -22.77 | -22.77 | met on the schematic |
| smallest Rollet K over 0.1 to 10 GHz, high gain | at least 1 | 16.354 |  | ss_cold | 16.354 | 16.354 | met on the schematic |
| smallest Rollet K over 0.1 to 10 GHz, low gain | at least 1 | 28.836 |  | ss_cold | 28.836 | 28.836 | met on the schematic |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, high gain | at most 1 | 0.99197 |  | ss_cold | 0.99197 | 0.99197 | met on the schematic |
| largest \|S11 S22 - S12 S21\| over 0.1 to 10 GHz, low gain | at most 1 | 0.99197 |  | ss_cold | 0.99197 | 0.99197 | met on the schematic |
