# Range switching

Written by `make switching` on 2026-12-24 from commit 9e67f5e, on the extracted leaves.
The commands below exited with status 0.

```
signoff sim signoff/dapwing.toml switch --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at edge=34,43,24,42,14,41,23,32
signoff sim runs/switching.toml wake_change --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0 --at change=12,21
```

## Awake edges (edge = 10*a + b, states 1 hg, 2 lg, 3 lin, 4 lowest), time in ns

| figure, edge | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| switch_ns, 14 | 5.22 | 31.3 | 149 | 2.17 | 5.82 |
| switch_ns, 23 | 13.9 | 19.8 | 28.6 | 10.6 | 7.32 |
| switch_ns, 24 | 1.77 | 2.64 | 2.11 | 1.76 | 1.94 |
| switch_ns, 32 | 20.4 | 28.6 | 96.8 | 16.1 | 12.8 |
| switch_ns, 34 | 4.29 | 30.4 | 147 | 1.55 | 5 |
| switch_ns, 41 | 12 | 15.9 | 24.8 | 10.2 | 7.76 |
| switch_ns, 42 | 2.21 | 2.54 | 2.28 | 2.14 | 1.96 |
| switch_ns, 43 | 13.5 | 19.4 | 28.3 | 10.3 | 7.21 |
| step_db, 14 | -35.2 | -38.5 | -37.2 | -32.4 | -33.1 |
| step_db, 23 | -8.23 | -7.7 | -7.15 | -8.31 | -8.17 |
| step_db, 24 | -24 | -27.1 | -26.4 | -20.8 | -21.9 |
| step_db, 32 | 8.23 | 7.7 | 7.15 | 8.31 | 8.17 |
| step_db, 34 | -15.6 | -18.9 | -19 | -12.6 | -13.9 |
| step_db, 41 | 35.2 | 38.5 | 37.2 | 32.4 | 33.1 |
| step_db, 42 | 24 | 27.1 | 26.4 | 20.8 | 21.9 |
| step_db, 43 | 15.6 | 18.9 | 19 | 12.6 | 13.9 |
| expected_step_db, 14 | -34.9 | -37.9 | -37.2 | -32.1 | -33 |
| expected_step_db, 23 | -8.43 | -8.35 | -7.67 | -8.26 | -8.1 |
| expected_step_db, 24 | -23.7 | -26.6 | -26.4 | -20.5 | -21.8 |
| expected_step_db, 32 | 8.43 | 8.35 | 7.67 | 8.26 | 8.1 |
| expected_step_db, 34 | -15.3 | -18.2 | -18.8 | -12.3 | -13.7 |
| expected_step_db, 41 | 34.9 | 37.9 | 37.2 | 32.1 | 33 |
| expected_step_db, 42 | 23.7 | 26.6 | 26.4 | 20.5 | 21.8 |
| expected_step_db, 43 | 15.3 | 18.2 | 18.8 | 12.3 | 13.7 |

## Wakes after HG changed in sleep (change 12 high to low gain, 21 the reverse)

| figure, change | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| wake_ns, 12 | 19.5 | 6.89 | 18 | 32.7 | 23.4 |
| wake_ns, 21 | 37.2 | 45 | 59.9 | 36.4 | 28.3 |
| gain_db, 12 | 10.1 | 6.53 | 10.9 | 9.23 | 14.1 |
| gain_db, 21 | 21.4 | 17.9 | 21.6 | 21 | 25.2 |

Runs that gave no value, as signoff printed them:

```
```
