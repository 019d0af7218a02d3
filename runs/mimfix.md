# The MIM overlap

Written by `make mimfix` on 2026-12-24. Command: `signoff sim runs/mimfix.toml sparam sparam_magic sparam_mimfix noise noise_magic noise_mimfix tanks_magic tanks_mimfix --corner tt,ss_hot --samples 0`, which
exited with status 0.

Magic's extraction against the copy less 84.03 aF/um2 over each MIM, both from the same
deck on the extracted leaves (a figure in dB that moves by more than 0.2 dB is marked *).

## sparam

| figure | corner | Magic | corrected | change |
|---|---|---|---|---|
| s21_hg_db | tt | 21.533 | 21.198 | -0.336 * |
| s21_lg_db | tt | 10.128 | 9.701 | -0.427 * |
| gain_step_db | tt | 11.406 | 11.497 | +0.091 |
| s11_hg_db | tt | -17.971 | -16.119 | +1.852 * |
| s11_lg_db | tt | -19.533 | -17.642 | +1.891 * |
| k_hg_min | tt | 5.379 | 5.168 | -0.211 |
| k_lg_min | tt | 12.173 | 12.815 | +0.642 |
| delta_hg_max | tt | 0.992 | 0.992 | +0.000 |
| delta_lg_max | tt | 0.992 | 0.992 | +0.000 |
| s22_hg_db | tt | -16.413 | -11.721 | +4.692 * |
| s22_lg_db | tt | -9.749 | -7.655 | +2.094 * |
| s21_hg_db | ss_hot | 18.592 | 18.670 | +0.078 |
| s21_lg_db | ss_hot | 7.428 | 7.491 | +0.063 |
| gain_step_db | ss_hot | 11.164 | 11.179 | +0.015 |
| s11_hg_db | ss_hot | -19.409 | -19.454 | -0.045 |
| s11_lg_db | ss_hot | -21.492 | -20.730 | +0.762 * |
| k_hg_min | ss_hot | 7.683 | 7.434 | -0.249 |
| k_lg_min | ss_hot | 7.888 | 8.278 | +0.390 |
| delta_hg_max | ss_hot | 0.992 | 0.992 | +0.000 |
| delta_lg_max | ss_hot | 0.992 | 0.992 | +0.000 |
| s22_hg_db | ss_hot | -14.409 | -16.666 | -2.257 * |
| s22_lg_db | ss_hot | -15.961 | -18.187 | -2.226 * |

Figures in dB that move by more than 0.2 dB (marked *): s21_hg_db at tt (-0.336), s21_lg_db at tt (-0.427), s11_hg_db at tt (+1.852), s11_lg_db at tt (+1.891), s22_hg_db at tt (+4.692), s22_lg_db at tt (+2.094), s11_lg_db at ss_hot (+0.762), s22_hg_db at ss_hot (-2.257), s22_lg_db at ss_hot (-2.226).

## noise

| figure | corner | Magic | corrected | change |
|---|---|---|---|---|
| nf_hg_db | tt | 2.910 | 2.910 | -0.001 |
| f_added_xcore_xbias | tt | 0.000 | 0.000 | +0.000 |
| f_added_xcore_xgain | tt | 0.002 | 0.002 | +0.000 |
| f_added_xcore_xpdn | tt | 0.006 | 0.007 | +0.001 |
| f_added_xcore_xstage1 | tt | 0.473 | 0.461 | -0.012 |
| f_added_xcore_xstage2 | tt | 0.099 | 0.102 | +0.003 |
| f_added_xcore_xstage3 | tt | 0.058 | 0.064 | +0.007 |
| f_added_xl1 | tt | 0.027 | 0.026 | -0.001 |
| f_added_xl2 | tt | 0.023 | 0.024 | +0.001 |
| f_added_xl3 | tt | 0.005 | 0.005 | +0.001 |
| f_added_xlg | tt | 0.234 | 0.234 | +0.000 |
| f_added_xls | tt | 0.025 | 0.025 | +0.000 |
| f_added_other | tt | 0.003 | 0.003 | +0.000 |
| nf_hg_db | ss_hot | 3.937 | 3.890 | -0.048 |
| f_added_xcore_xbias | ss_hot | 0.000 | 0.000 | +0.000 |
| f_added_xcore_xgain | ss_hot | 0.005 | 0.005 | -0.000 |
| f_added_xcore_xpdn | ss_hot | 0.009 | 0.009 | +0.000 |
| f_added_xcore_xstage1 | ss_hot | 0.792 | 0.768 | -0.023 |
| f_added_xcore_xstage2 | ss_hot | 0.155 | 0.151 | -0.004 |
| f_added_xcore_xstage3 | ss_hot | 0.107 | 0.109 | +0.002 |
| f_added_xl1 | ss_hot | 0.043 | 0.042 | -0.001 |
| f_added_xl2 | ss_hot | 0.043 | 0.042 | -0.001 |
| f_added_xl3 | ss_hot | 0.010 | 0.011 | +0.000 |
| f_added_xlg | ss_hot | 0.279 | 0.279 | -0.000 |
| f_added_xls | ss_hot | 0.028 | 0.029 | +0.000 |
| f_added_other | ss_hot | 0.004 | 0.004 | -0.000 |

No figure in dB moves by more than 0.2 dB.

## Tank centres in high gain (GHz), from the model bench's fits

| figure | corner | Magic | corrected | change |
|---|---|---|---|---|
| f0_1_ghz | tt | 2.496 | 2.531 | +0.035 |
| f0_2_ghz | tt | 2.753 | 2.789 | +0.036 |
| f0_3_ghz | tt | 2.543 | 2.587 | +0.044 |
| f0_1_ghz | ss_hot | 2.396 | 2.429 | +0.033 |
| f0_2_ghz | ss_hot | 2.627 | 2.660 | +0.033 |
| f0_3_ghz | ss_hot | 2.405 | 2.443 | +0.038 |

The capacitance taken off at tt, by the MIMs between each pair of nets:

| cell | nets | MIMs | area (um2) | Magic (fF) | corrected (fF) | removed (fF) |
|---|---|---|---|---|---|---|
| lna_stage1 | D1, VDD | 1 | 209.4 | 20.20 | 2.61 | 17.59 |
| lna_stage1 | G1, gate | 3 | 2700.0 | 247.87 | 20.99 | 226.88 |
| lna_stage1 | S1, gate | 1 | 144.0 | 22.63 | 10.53 | 12.10 |
| lna_stage1 | VCAS, VSS | 2 | 1152.0 | 122.97 | 26.17 | 96.80 |
| lna_stage2 | D2, VDD | 1 | 318.6 | 30.19 | 3.42 | 26.77 |
| lna_stage2 | IN, gate | 1 | 256.0 | 23.47 | 1.96 | 21.51 |
| lna_stage3 | D3, RFOUT | 1 | 169.0 | 16.23 | 2.03 | 14.20 |
| lna_stage3 | D3, VDD | 1 | 54.2 | 6.54 | 1.99 | 4.55 |
| lna_stage3 | IN, gate | 1 | 484.0 | 43.32 | 2.65 | 40.67 |
| lna_pdn | S2, VSS | 2 | 1800.0 | 175.25 | 24.00 | 151.25 |
| lna_pdn | S3, VSS | 2 | 1800.0 | 180.59 | 29.34 | 151.25 |
| lna_pdn | VB1, VSS | 1 | 484.0 | 51.78 | 11.10 | 40.67 |
| lna_pdn | VB2, VSS | 1 | 256.0 | 44.26 | 22.74 | 21.51 |
| lna_pdn | VB3, VSS | 1 | 256.0 | 67.50 | 45.99 | 21.51 |
| lna_pdn | VCASH, VSS | 16 | 14400.0 | 1351.62 | 141.59 | 1210.03 |
| lna_pdn | VDD, VSS | 2 | 1800.0 | 280.45 | 129.20 | 151.25 |
| lna_pdn | VDD, damp | 4 | 3600.0 | 340.03 | 37.52 | 302.51 |
