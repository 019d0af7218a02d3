# The MIM overlap

Written by `make mimfix` on 2026-12-24. Command: `signoff sim runs/mimfix.toml sparam sparam_magic sparam_mimfix noise noise_magic noise_mimfix tanks_magic tanks_mimfix --corner tt,ss_hot --samples 0`, which
exited with status 0.

Magic's extraction against the copy less 84.03 aF/um2 over each MIM, both from the same
deck on the extracted leaves (a figure in dB that moves by more than 0.2 dB is marked *).

## sparam

| figure | corner | Magic | corrected | change |
|---|---|---|---|---|
| s21_hg_db | tt | 21.225 | 20.733 | -0.493 * |
| s21_lg_db | tt | 9.747 | 9.224 | -0.524 * |
| gain_step_db | tt | 11.478 | 11.509 | +0.031 |
| s11_hg_db | tt | -16.976 | -15.445 | +1.531 * |
| s11_lg_db | tt | -18.886 | -17.189 | +1.698 * |
| k_hg_min | tt | 5.100 | 4.923 | -0.177 |
| k_lg_min | tt | 14.427 | 15.178 | +0.751 |
| delta_hg_max | tt | 0.992 | 0.992 | +0.000 |
| delta_lg_max | tt | 0.992 | 0.992 | +0.000 |
| s22_hg_db | tt | -12.509 | -9.258 | +3.251 * |
| s22_lg_db | tt | -8.104 | -6.477 | +1.627 * |
| s21_hg_db | ss_hot | 18.617 | 18.559 | -0.058 |
| s21_lg_db | ss_hot | 7.436 | 7.350 | -0.085 |
| gain_step_db | ss_hot | 11.181 | 11.209 | +0.028 |
| s11_hg_db | ss_hot | -18.424 | -18.417 | +0.007 |
| s11_lg_db | ss_hot | -20.855 | -20.096 | +0.759 * |
| k_hg_min | ss_hot | 7.294 | 7.021 | -0.273 |
| k_lg_min | ss_hot | 9.322 | 9.792 | +0.470 |
| delta_hg_max | ss_hot | 0.992 | 0.992 | +0.000 |
| delta_lg_max | ss_hot | 0.992 | 0.992 | +0.000 |
| s22_hg_db | ss_hot | -17.153 | -20.974 | -3.822 * |
| s22_lg_db | ss_hot | -17.173 | -13.884 | +3.289 * |

Figures in dB that move by more than 0.2 dB (marked *): s21_hg_db at tt (-0.493), s21_lg_db at tt (-0.524), s11_hg_db at tt (+1.531), s11_lg_db at tt (+1.698), s22_hg_db at tt (+3.251), s22_lg_db at tt (+1.627), s11_lg_db at ss_hot (+0.759), s22_hg_db at ss_hot (-3.822), s22_lg_db at ss_hot (+3.289).

## noise

| figure | corner | Magic | corrected | change |
|---|---|---|---|---|
| nf_hg_db | tt | 2.938 | 2.945 | +0.007 |
| f_added_xcore_xbias | tt | 0.000 | 0.000 | +0.000 |
| f_added_xcore_xgain | tt | 0.002 | 0.002 | +0.000 |
| f_added_xcore_xpdn | tt | 0.007 | 0.008 | +0.001 |
| f_added_xcore_xstage1 | tt | 0.473 | 0.461 | -0.012 |
| f_added_xcore_xstage2 | tt | 0.103 | 0.107 | +0.004 |
| f_added_xcore_xstage3 | tt | 0.064 | 0.073 | +0.008 |
| f_added_xl1 | tt | 0.027 | 0.026 | -0.001 |
| f_added_xl2 | tt | 0.024 | 0.026 | +0.001 |
| f_added_xl3 | tt | 0.005 | 0.006 | +0.001 |
| f_added_xlg | tt | 0.234 | 0.234 | +0.000 |
| f_added_xls | tt | 0.025 | 0.025 | +0.000 |
| f_added_other | tt | 0.003 | 0.003 | +0.000 |
| nf_hg_db | ss_hot | 3.940 | 3.909 | -0.031 |
| f_added_xcore_xbias | ss_hot | 0.000 | 0.000 | +0.000 |
| f_added_xcore_xgain | ss_hot | 0.005 | 0.005 | +0.000 |
| f_added_xcore_xpdn | ss_hot | 0.009 | 0.010 | +0.000 |
| f_added_xcore_xstage1 | ss_hot | 0.792 | 0.769 | -0.023 |
| f_added_xcore_xstage2 | ss_hot | 0.153 | 0.153 | -0.001 |
| f_added_xcore_xstage3 | ss_hot | 0.110 | 0.116 | +0.006 |
| f_added_xl1 | ss_hot | 0.043 | 0.042 | -0.001 |
| f_added_xl2 | ss_hot | 0.043 | 0.043 | +0.000 |
| f_added_xl3 | ss_hot | 0.011 | 0.011 | +0.001 |
| f_added_xlg | ss_hot | 0.279 | 0.279 | +0.000 |
| f_added_xls | ss_hot | 0.028 | 0.029 | +0.000 |
| f_added_other | ss_hot | 0.004 | 0.004 | +0.000 |

No figure in dB moves by more than 0.2 dB.

## Tank centres in high gain (GHz), from the model bench's fits

| figure | corner | Magic | corrected | change |
|---|---|---|---|---|
| f0_1_ghz | tt | 2.531 | 2.564 | +0.033 |
| f0_2_ghz | tt | 2.788 | 2.825 | +0.037 |
| f0_3_ghz | tt | 2.587 | 2.632 | +0.045 |
| f0_1_ghz | ss_hot | 2.432 | 2.465 | +0.033 |
| f0_2_ghz | ss_hot | 2.663 | 2.696 | +0.033 |
| f0_3_ghz | ss_hot | 2.449 | 2.487 | +0.038 |

The capacitance taken off at tt, by the MIMs between each pair of nets:

| cell | nets | MIMs | area (um2) | Magic (fF) | corrected (fF) | removed (fF) |
|---|---|---|---|---|---|---|
| lna_stage1 | D1, VDD | 1 | 201.6 | 19.52 | 2.57 | 16.94 |
| lna_stage1 | G1, gate | 3 | 2700.0 | 247.87 | 20.99 | 226.88 |
| lna_stage1 | S1, gate | 1 | 144.0 | 22.63 | 10.53 | 12.10 |
| lna_stage1 | VCAS, VSS | 2 | 1152.0 | 122.97 | 26.17 | 96.80 |
| lna_stage2 | D2, VDD | 1 | 306.2 | 29.10 | 3.36 | 25.73 |
| lna_stage2 | IN, gate | 1 | 256.0 | 23.47 | 1.96 | 21.51 |
| lna_stage3 | D3, RFOUT | 1 | 169.0 | 16.23 | 2.03 | 14.20 |
| lna_stage3 | D3, VDD | 1 | 46.9 | 5.81 | 1.87 | 3.94 |
| lna_stage3 | IN, gate | 1 | 484.0 | 43.32 | 2.65 | 40.67 |
| lna_pdn | S2, VSS | 2 | 1800.0 | 175.25 | 24.00 | 151.25 |
| lna_pdn | S3, VSS | 2 | 1800.0 | 180.59 | 29.34 | 151.25 |
| lna_pdn | VB1, VSS | 1 | 484.0 | 51.78 | 11.10 | 40.67 |
| lna_pdn | VB2, VSS | 1 | 256.0 | 44.26 | 22.74 | 21.51 |
| lna_pdn | VB3, VSS | 1 | 256.0 | 67.50 | 45.99 | 21.51 |
| lna_pdn | VCASH, VSS | 16 | 14400.0 | 1351.62 | 141.59 | 1210.03 |
| lna_pdn | VDD, VSS | 2 | 1800.0 | 280.45 | 129.20 | 151.25 |
| lna_pdn | VDD, damp | 4 | 3600.0 | 340.03 | 37.52 | 302.51 |
