# VSS inductance at ff_cold

Written by `make vss` on 2026-12-23. Command: `signoff sim signoff/dapwing.toml sparam --corner ff_cold --samples 0 --at lvss=0.1n,0.2n and the same with --at lvss=0.45n,0.55n --at vss_strap=1f`, which
exited with status 1.

With the input-side strap as drawn (vss_strap of 0.35 nH in lna_core.spice):

| figure | ff_cold_lvss_0.1n | ff_cold_lvss_0.2n |
|---|---|---|
| s21_hg_db | 26.3 | 26.3 |
| gain_step_db | 11.8 | 11.3 |
| s11_hg_db | -11.2 | -8.87 |
| s11_lg_db | -12.8 | -11.9 |
| k_hg_min | 2.85 | 1.21 |
| k_lg_min | 9.73 | 5.51 |

With the strap lumped into the bond wire:

| figure | ff_cold_lvss_0.45n_vss_strap_1f | ff_cold_lvss_0.55n_vss_strap_1f |
|---|---|---|
| s21_hg_db | 25.3 | 24.9 |
| gain_step_db | 10 | 9.65 |
| s11_hg_db | -7.08 | -6.68 |
| s11_lg_db | -11.3 | -11.1 |
| k_hg_min | 0.495 | 0.389 |
| k_lg_min | 2.9 | 2.51 |
