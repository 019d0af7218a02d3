# Returns at ff_cold and the ff crossing

Written by `make vss` on 2026-12-23. The commands below exited with status 0.

```
signoff sim runs/vss.toml sparam kick --corner ff_cold --samples 0 --at lvss=0.1n,0.2n,0.3n,0.4n,0.5n
signoff sim runs/vss.toml sparam kick --corner ff_cold_rchigh --samples 0 --at lvss=0.1n,0.2n,0.3n,0.4n,0.5n
signoff sim runs/vss.toml sparam_l1_supply kick_l1_supply --corner ff_cold,ff_cold_rchigh --samples 0
```

## ff_cold against the ground bonds

| figure | ff_cold_lvss_0.1n | ff_cold_lvss_0.2n | ff_cold_lvss_0.3n | ff_cold_lvss_0.4n | ff_cold_lvss_0.5n |
|---|---|---|---|---|---|
| k_hg_min | 24 | 5.83 | 2.96 | 1.87 | 1.31 |
| k_lg_min | 78.9 | 17.3 | 9.35 | 6.51 | 4.99 |
| s11_hg_db | -14 | -12.9 | -11.5 | -10 | -8.61 |
| s11_lg_db | -13.9 | -13.7 | -13.5 | -13.2 | -12.8 |

| figure | ff_cold_lvss_0.1n | ff_cold_lvss_0.2n | ff_cold_lvss_0.3n | ff_cold_lvss_0.4n | ff_cold_lvss_0.5n |
|---|---|---|---|---|---|
| ringdown_db | 61.5 | 61.6 | 61.7 | 61.8 | 61.8 |
| ringdown_hg_d1_db | 61.7 | 61.8 | 61.9 | 62 | 62 |
| ringdown_hg_d2_db | 97.5 | 97.2 | 96.9 | 96.5 | 96.2 |
| ringdown_hg_d3_db | 96.9 | 96.8 | 96.7 | 96.6 | 96.5 |
| ringdown_lg_d1_db | 61.5 | 61.6 | 61.7 | 61.8 | 61.8 |
| ringdown_lg_d2_db | 79.9 | 79.7 | 79.4 | 79.1 | 78.9 |
| ringdown_lg_d3_db | 86.3 | 86.4 | 86.5 | 86.6 | 86.7 |

## ff_cold_rchigh against the ground bonds

| figure | ff_cold_rchigh_lvss_0.1n | ff_cold_rchigh_lvss_0.2n | ff_cold_rchigh_lvss_0.3n | ff_cold_rchigh_lvss_0.4n | ff_cold_rchigh_lvss_0.5n |
|---|---|---|---|---|---|
| k_hg_min | 23 | 5.51 | 2.71 | 1.66 | 1.15 |
| k_lg_min | 67.4 | 15.2 | 8.41 | 5.75 | 4.44 |
| s11_hg_db | -25.6 | -19.9 | -15.6 | -13 | -11.3 |
| s11_lg_db | -24.8 | -27.9 | -24 | -21 | -18.9 |

| figure | ff_cold_rchigh_lvss_0.1n | ff_cold_rchigh_lvss_0.2n | ff_cold_rchigh_lvss_0.3n | ff_cold_rchigh_lvss_0.4n | ff_cold_rchigh_lvss_0.5n |
|---|---|---|---|---|---|
| ringdown_db | 62.1 | 62.2 | 62.2 | 62.3 | 62.3 |
| ringdown_hg_d1_db | 62.3 | 62.4 | 62.5 | 62.5 | 62.5 |
| ringdown_hg_d2_db | 103 | 102 | 102 | 102 | 102 |
| ringdown_hg_d3_db | 96.4 | 96.3 | 96.3 | 96.2 | 96.1 |
| ringdown_lg_d1_db | 62.1 | 62.2 | 62.2 | 62.3 | 62.3 |
| ringdown_lg_d2_db | 83.1 | 82.9 | 82.7 | 82.4 | 82.2 |
| ringdown_lg_d3_db | 86.8 | 86.9 | 87 | 87.1 | 87.2 |

## L1 returned to the board's supply, 0.3 nH ground bonds

| figure | ff_cold | ff_cold_rchigh |
|---|---|---|
| k_hg_min | 0.772 | -0.00766 |
| k_lg_min | 8.6 | 7.61 |
| s11_hg_db | -9.74 | -15.5 |
| s11_lg_db | -11.4 | -17.2 |

| figure | ff_cold | ff_cold_rchigh |
|---|---|---|
| ringdown_db | 61.9 | 62.2 |
| ringdown_hg_d1_db | 62.4 | 62.7 |
| ringdown_hg_d2_db | 87.3 | 86.9 |
| ringdown_hg_d3_db | 113 | 110 |
| ringdown_lg_d1_db | 61.9 | 62.2 |
| ringdown_lg_d2_db | 78.7 | 79 |
| ringdown_lg_d3_db | 104 | 103 |
