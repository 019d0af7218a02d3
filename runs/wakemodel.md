# Wake-up model against the transistors

Written by `make wakemodel` on 2026-12-24. Command:

    python3 -m dapwing wakemodel build/signoff/dapwing build/signoff/dapwing --corners tt,ss_hot,ss_cold,ff_hot,ff_cold

It exited with status 1. The model columns are model_wake_hg_ns and model_wake_lg_ns, and
their coupled variants, of the model bench in build/signoff/dapwing. The others are from the wake-up
benches in build/signoff/dapwing. A row fails when the model is more than 25 % off the worst wake.

| corner | range | model (ns) | worst wake (ns) | worst of | long-sleep wake (ns) | model less worst | coupled model (ns) |
|---|---|---|---|---|---|---|---|
| tt | high | 316 | 399 | long sleep | 399 | -20.8 % | 453 |
| tt | low | 320 | 409 | long sleep | 409 | -21.9 % | 455 |
| ss_hot | high | 415 | 335 | long sleep | 335 | +23.9 % | 525 |
| ss_hot | low | 418 | 337 | long sleep | 337 | +23.9 % | 529 |
| ss_cold | high | 462 | 502 | power-up | 398 | -7.9 % | 634 |
| ss_cold | low | 506 | 419 | long sleep | 419 | +20.8 % | 660 |
| ff_hot | high | 242 | 348 | long sleep | 348 | -30.6 % | 366 |
| ff_hot | low | 244 | 355 | long sleep | 355 | -31.3 % | 367 |
| ff_cold | high | 240 | 342 | power-up | 341 | -29.7 % | 373 |
| ff_cold | low | 246 | 350 | power-up | 349 | -29.8 % | 375 |

    dapwing: wake model off by more than 25 % or missing: ff_hot high gain: -30.6 %; ff_hot low gain: -31.3 %; ff_cold high gain: -29.7 %; ff_cold low gain: -29.8 %
