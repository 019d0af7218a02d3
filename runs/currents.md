# Stage currents

Written by `make currents` on 2026-12-24. Command: `signoff sim signoff/dapwing.toml power --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`, which
exited with status 0.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| p_hg_mw | 8.57 | 7.02 (-18 %) | 6.65 (-22 %) | 10.6 (+24 %) | 10.6 (+23 %) |
| i_stage1_ma | 2.37 | 2.26 (-5 %) | 2.11 (-11 %) | 2.63 (+11 %) | 2.54 (+7 %) |
| i_stage2_ma | 0.818 | 0.722 (-12 %) | 0.702 (-14 %) | 0.931 (+14 %) | 0.965 (+18 %) |
| i_stage3_ma | 1.14 | 0.972 (-14 %) | 0.965 (-15 %) | 1.32 (+16 %) | 1.37 (+21 %) |
| i_bias_ma | 0.431 | 0.379 (-12 %) | 0.334 (-23 %) | 0.475 (+10 %) | 0.462 (+7 %) |
