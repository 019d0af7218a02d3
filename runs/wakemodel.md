# Wake-up model against the transistors

Written by `make wakemodel` on 2026-12-24. Command:

    python3 -m dapwing wakemodel build/signoff/dapwing build/signoff/dapwing --corners tt,ss_hot,ss_cold,ff_hot,ff_cold

It exited with status 1. The model columns are model_wake_hg_ns and model_wake_lg_ns, and
their coupled variants, of the model bench in build/signoff/dapwing. The others are from the wake-up
benches in build/signoff/dapwing. A row fails when the model is more than 25 % off the worst wake.

| corner | range | model (ns) | worst wake (ns) | worst of | long-sleep wake (ns) | model less worst | coupled model (ns) |
|---|---|---|---|---|---|---|---|
| tt | high | 317 | 401 | long sleep | 401 | -21.0 % | 455 |
| tt | low | 320 | 409 | long sleep | 409 | -21.8 % | 456 |
| ss_hot | high | 415 | 336 | long sleep | 336 | +23.6 % | 524 |
| ss_hot | low | 418 | 338 | long sleep | 338 | +23.7 % | 528 |
| ss_cold | high | 460 | 487 | power-up | 398 | -5.5 % | 632 |
| ss_cold | low | 504 | 417 | long sleep | 417 | +20.8 % | 659 |
| ff_hot | high | 244 | 352 | long sleep | 352 | -30.7 % | 369 |
| ff_hot | low | 246 | 357 | long sleep | 357 | -31.0 % | 369 |
| ff_cold | high | 242 | 346 | power-up | 345 | -30.1 % | 376 |
| ff_cold | low | 247 | 352 | power-up | 351 | -29.9 % | 376 |

    dapwing: wake model off by more than 25 % or missing: ff_hot high gain: -30.7 %; ff_hot low gain: -31.0 %; ff_cold high gain: -30.1 %; ff_cold low gain: -29.9 %
