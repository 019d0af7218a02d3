# Returns at ff_cold and the ff crossing

Written by `make vss` on 2026-12-23. The commands below exited with status 1.

```
signoff sim runs/vss.toml sparam kick --corner ff_cold --samples 0 --at lvss=0.1n,0.2n,0.3n,0.4n,0.5n
signoff sim runs/vss.toml sparam kick --corner ff_cold_rchigh --samples 0 --at lvss=0.1n,0.2n,0.3n,0.4n,0.5n
signoff sim runs/vss.toml sparam_l1_supply kick_l1_supply --corner ff_cold,ff_cold_rchigh --samples 0
```

## ff_cold against the ground bonds

| figure | ff_cold_lvss_0.1n | ff_cold_lvss_0.2n | ff_cold_lvss_0.3n | ff_cold_lvss_0.4n | ff_cold_lvss_0.5n |
|---|---|---|---|---|---|
| k_hg_min | 27.3 | 7.36 | 3.55 | 2.23 | 1.57 |
| k_lg_min | 82.4 | 19.8 | 10.3 | 6.86 | 5.21 |
| s11_hg_db | -15.7 | -15.6 | -14.4 | -12.7 | -10.9 |
| s11_lg_db | -14.8 | -15 | -14.9 | -14.8 | -14.5 |

| figure | ff_cold_lvss_0.1n | ff_cold_lvss_0.2n | ff_cold_lvss_0.3n | ff_cold_lvss_0.4n | ff_cold_lvss_0.5n |
|---|---|---|---|---|---|
| ringdown_db | no value | 0.605 | 0.492 | -0.949 | -32.7 |
| ringdown_hg_d1_db | no value | 0.871 | 0.819 | -0.949 | 3.6 |
| ringdown_hg_d2_db | no value | 0.605 | 0.69 | -0.519 | -32.7 |
| ringdown_hg_d3_db | no value | 1.03 | 0.492 | -0.622 | -8.72 |
| ringdown_lg_d1_db | no value | 61.8 | 61.9 | 62 | 62.1 |
| ringdown_lg_d2_db | no value | 82.3 | 82.2 | 82 | 81.9 |
| ringdown_lg_d3_db | no value | 86.8 | 87 | 87.1 | 87.2 |

## ff_cold_rchigh against the ground bonds

| figure | ff_cold_rchigh_lvss_0.1n | ff_cold_rchigh_lvss_0.2n | ff_cold_rchigh_lvss_0.3n | ff_cold_rchigh_lvss_0.4n | ff_cold_rchigh_lvss_0.5n |
|---|---|---|---|---|---|
| k_hg_min | 25.4 | 6.92 | 3.4 | 2.11 | 1.42 |
| k_lg_min | 73.2 | 17.4 | 9.1 | 6.2 | 4.71 |
| s11_hg_db | -21.7 | -18.4 | -15.7 | -13.8 | -12.4 |
| s11_lg_db | -23.5 | -22.5 | -20.9 | -19.4 | -18.1 |

| figure | ff_cold_rchigh_lvss_0.1n | ff_cold_rchigh_lvss_0.2n | ff_cold_rchigh_lvss_0.3n | ff_cold_rchigh_lvss_0.4n | ff_cold_rchigh_lvss_0.5n |
|---|---|---|---|---|---|
| ringdown_db | no value | 5.72 | -0.0729 | 62.5 | 62.6 |
| ringdown_hg_d1_db | no value | 5.72 | 0.0932 | 62.7 | 62.8 |
| ringdown_hg_d2_db | no value | 5.77 | 0.206 | 80.8 | 112 |
| ringdown_hg_d3_db | no value | 5.74 | -0.0729 | 95.8 | 95.8 |
| ringdown_lg_d1_db | no value | 62.4 | 62.4 | 62.5 | 62.6 |
| ringdown_lg_d2_db | no value | 85.8 | 85.8 | 85.6 | 85.5 |
| ringdown_lg_d3_db | no value | 87.2 | 87.4 | 87.5 | 87.6 |

## L1 returned to the board's supply, 0.3 nH ground bonds

| figure | ff_cold | ff_cold_rchigh |
|---|---|---|
| k_hg_min | 0.564 | -0.173 |
| k_lg_min | 9.56 | 8.05 |
| s11_hg_db | -10.4 | -16.9 |
| s11_lg_db | -12.2 | -19.9 |

| figure | ff_cold | ff_cold_rchigh |
|---|---|---|
| ringdown_db | 3.08 | -0.237 |
| ringdown_hg_d1_db | 3.32 | -0.0227 |
| ringdown_hg_d2_db | 3.5 | 0.0711 |
| ringdown_hg_d3_db | 3.08 | -0.237 |
| ringdown_lg_d1_db | 61.8 | 62 |
| ringdown_lg_d2_db | 78.5 | 78.9 |
| ringdown_lg_d3_db | 105 | 104 |
