# Stage currents

Written by `make currents` on 2026-12-23. Command: `signoff sim signoff/dapwing.toml power --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`, which
exited with status 0.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| p_hg_mw | 8.57 | 7.02 (-18 %) | 6.65 (-22 %) | 10.6 (+24 %) | 10.6 (+23 %) |
| i_stage1_ma | 2.37 | 2.26 (-5 %) | 2.11 (-11 %) | 2.63 (+11 %) | 2.54 (+7 %) |
| i_stage2_ma | 0.818 | 0.722 (-12 %) | 0.702 (-14 %) | 0.931 (+14 %) | 0.965 (+18 %) |
| i_stage3_ma | 1.15 | 0.98 (-15 %) | 0.972 (-15 %) | 1.33 (+16 %) | 1.39 (+21 %) |
| i_bias_ma | 0.422 | 0.372 (-12 %) | 0.327 (-23 %) | 0.463 (+10 %) | 0.449 (+6 %) |
