# Stage currents

Written by `make currents` on 2026-12-23. Command: `signoff sim signoff/dapwing.toml power --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`, which
exited with status 0.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| p_hg_mw | 8.62 | 7.31 (-15 %) | 7 (-19 %) | 10.3 (+19 %) | 10.2 (+18 %) |
| i_stage1_ma | 2.44 | 2.39 (-2 %) | 2.26 (-7 %) | 2.61 (+7 %) | 2.52 (+3 %) |
| i_stage2_ma | 0.812 | 0.75 (-8 %) | 0.735 (-10 %) | 0.884 (+9 %) | 0.902 (+11 %) |
| i_stage3_ma | 1.13 | 1.01 (-11 %) | 1 (-11 %) | 1.26 (+12 %) | 1.29 (+14 %) |
| i_bias_ma | 0.41 | 0.363 (-11 %) | 0.318 (-22 %) | 0.446 (+9 %) | 0.431 (+5 %) |
