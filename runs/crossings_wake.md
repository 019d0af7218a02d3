# Corner crossings

Written by `make crossings` on 2026-12-24. Command: `signoff sim runs/crossings.toml wakeup_lin --corner ss_cold_rclow,ff_hot_lowvdd_rchigh,ff_cold_rchigh,tt_rclow,tt_rchigh --samples 0`, which
exited with status 0.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| worst of the three wakes in the linear range, output envelope within 1 dB of its final | at most 1000 | 508.82 | ns | ff_cold_rchigh | 347.33 | 508.82 | met |
