# Wake-up model against the transistors

Written by `make wakemodel` on 2026-12-24. Command:

    python3 -m dapwing wakemodel build/model5 /work/base/build/signoff/dapwing --corners tt,ss_hot,ss_cold,ff_hot,ff_cold

It exited with status 1. The model columns are model_wake_hg_ns and model_wake_lg_ns, and
their coupled variants, of the model bench in build/model5. The others are from the wake-up
benches in /work/base/build/signoff/dapwing. A row fails when the model is more than 25 % off the worst wake.

| corner | range | model (ns) | worst wake (ns) | worst of | long-sleep wake (ns) | model less worst | coupled model (ns) |
|---|---|---|---|---|---|---|---|
| tt | high | 318 | missing | missing | missing | missing | 457 |
| tt | low | 321 | missing | missing | missing | missing | 457 |
| ss_hot | high | 416 | missing | missing | missing | missing | 526 |
| ss_hot | low | 418 | missing | missing | missing | missing | 529 |
| ss_cold | high | 462 | missing | missing | missing | missing | 635 |
| ss_cold | low | 505 | missing | missing | missing | missing | 660 |
| ff_hot | high | 245 | missing | missing | missing | missing | 370 |
| ff_hot | low | 247 | missing | missing | missing | missing | 370 |
| ff_cold | high | 244 | missing | missing | missing | missing | 378 |
| ff_cold | low | 248 | missing | missing | missing | missing | 377 |

    dapwing: wake model off by more than 25 % or missing: tt high gain: a figure is missing; tt low gain: a figure is missing; ss_hot high gain: a figure is missing; ss_hot low gain: a figure is missing; ss_cold high gain: a figure is missing; ss_cold low gain: a figure is missing; ff_hot high gain: a figure is missing; ff_hot low gain: a figure is missing; ff_cold high gain: a figure is missing; ff_cold low gain: a figure is missing
