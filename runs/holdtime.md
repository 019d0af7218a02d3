# Wake-up against sleep time

Written by `make holdtime` on 2026-12-24 from commit c817c88, on the extracted leaves.
The commands below exited with status 1, and each wake run adds `--corner`, `--at hg_level`
and the four held nodes' `--at NODE_start` from its sleep run.

```
signoff sim runs/holdtime.toml sleep sleep_tenth sleep_default --corner tt,ff_hot --samples 0 --at hg_level=0,1
signoff sim runs/holdtime.toml wakeup_held --samples 0
signoff sim signoff/dapwing.toml wakeup_hg wakeup_lg --corner tt,ff_hot --samples 0
```

## Held nodes

Each held node just before EN falls (awake) and at each time after it, with the reference off. The sleep bench reads them at gmin 1e-15 S and the wakes start from those values. The check is the move when gmin falls tenfold again, which must stay under 1 mV. ngspice's default of 1e-12 S is shown beside them.

| corner | range | node | sleep (ms) | gmin 1e-12 (V) | gmin 1e-15 (V) | gmin 1e-16 (V) | 1e-15 less 1e-12 (mV) | 1e-16 less 1e-15 (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | high gain | VB1 | awake | 0.67603 | 0.67603 | 0.67603 | +0.000 | +0.000 |
| tt | high gain | VB1 | 0.15 | 0.66622 | 0.66621 | 0.66621 | -0.012 | -0.000 |
| tt | high gain | VB1 | 1 | 0.66623 | 0.66615 | 0.66615 | -0.078 | -0.000 |
| tt | high gain | VB1 | 10 | 0.66664 | 0.66572 | 0.66572 | -0.913 | -0.001 |
| tt | high gain | VB2 | awake | 1.00236 | 1.00236 | 1.00236 | +0.000 | +0.000 |
| tt | high gain | VB2 | 0.15 | 1.01608 | 1.01610 | 1.01610 | +0.016 | +0.000 |
| tt | high gain | VB2 | 1 | 1.01649 | 1.01661 | 1.01661 | +0.119 | +0.000 |
| tt | high gain | VB2 | 10 | 1.01535 | 1.01703 | 1.01703 | +1.681 | +0.001 |
| tt | high gain | VB3 | awake | 0.83169 | 0.83169 | 0.83169 | +0.000 | +0.000 |
| tt | high gain | VB3 | 0.15 | 0.83906 | 0.83904 | 0.83904 | -0.019 | -0.000 |
| tt | high gain | VB3 | 1 | 0.83933 | 0.83921 | 0.83921 | -0.116 | -0.000 |
| tt | high gain | VB3 | 10 | 0.84013 | 0.83917 | 0.83916 | -0.962 | -0.002 |
| tt | high gain | VCASH | awake | 1.52726 | 1.52726 | 1.52726 | +0.000 | +0.000 |
| tt | high gain | VCASH | 0.15 | 1.52704 | 1.52704 | 1.52704 | +0.003 | +0.000 |
| tt | high gain | VCASH | 1 | 1.52700 | 1.52702 | 1.52702 | +0.018 | +0.000 |
| tt | high gain | VCASH | 10 | 1.52676 | 1.52697 | 1.52697 | +0.207 | +0.000 |
| tt | low gain | VB1 | awake | 0.67602 | 0.67602 | 0.67602 | +0.000 | +0.000 |
| tt | low gain | VB1 | 0.15 | 0.66622 | 0.66620 | 0.66620 | -0.012 | -0.000 |
| tt | low gain | VB1 | 1 | 0.66622 | 0.66614 | 0.66614 | -0.078 | -0.000 |
| tt | low gain | VB1 | 10 | 0.66663 | 0.66572 | 0.66572 | -0.915 | -0.001 |
| tt | low gain | VB2 | awake | 0.85670 | 0.85670 | 0.85670 | +0.000 | +0.000 |
| tt | low gain | VB2 | 0.15 | 0.86797 | 0.86795 | 0.86795 | -0.021 | -0.000 |
| tt | low gain | VB2 | 1 | 0.86861 | 0.86848 | 0.86848 | -0.131 | -0.000 |
| tt | low gain | VB2 | 10 | 0.86976 | 0.86889 | 0.86889 | -0.869 | -0.002 |
| tt | low gain | VB3 | awake | 0.83168 | 0.83168 | 0.83168 | +0.000 | +0.000 |
| tt | low gain | VB3 | 0.15 | 0.83655 | 0.83653 | 0.83653 | -0.019 | -0.000 |
| tt | low gain | VB3 | 1 | 0.83681 | 0.83669 | 0.83669 | -0.120 | -0.000 |
| tt | low gain | VB3 | 10 | 0.83765 | 0.83665 | 0.83665 | -1.001 | -0.002 |
| tt | low gain | VCASH | awake | 1.52726 | 1.52726 | 1.52726 | +0.000 | +0.000 |
| tt | low gain | VCASH | 0.15 | 1.52705 | 1.52705 | 1.52705 | +0.003 | +0.000 |
| tt | low gain | VCASH | 1 | 1.52700 | 1.52702 | 1.52702 | +0.018 | +0.000 |
| tt | low gain | VCASH | 10 | 1.52677 | 1.52697 | 1.52697 | +0.207 | +0.000 |
| ff_hot | high gain | VB1 | awake | 0.61611 | 0.61611 | 0.61611 | -0.000 | -0.000 |
| ff_hot | high gain | VB1 | 0.15 | 0.60408 | 0.60404 | 0.60404 | -0.047 | -0.000 |
| ff_hot | high gain | VB1 | 1 | 0.59490 | 0.59470 | 0.59470 | -0.204 | -0.000 |
| ff_hot | high gain | VB1 | 10 | 0.50459 | 0.50531 | 0.50532 | +0.728 | +0.002 |
| ff_hot | high gain | VB2 | awake | 0.96640 | 0.96640 | 0.96640 | +0.000 | +0.000 |
| ff_hot | high gain | VB2 | 0.15 | 0.98197 | 0.98193 | 0.98193 | -0.043 | -0.000 |
| ff_hot | high gain | VB2 | 1 | 0.97166 | 0.96871 | 0.96871 | -2.946 | -0.003 |
| ff_hot | high gain | VB2 | 10 | 0.82784 | 0.77351 | 0.77345 | -54.326 | -0.060 |
| ff_hot | high gain | VB3 | awake | 0.78896 | 0.78896 | 0.78896 | -0.000 | -0.000 |
| ff_hot | high gain | VB3 | 0.15 | 0.79727 | 0.79718 | 0.79718 | -0.089 | -0.000 |
| ff_hot | high gain | VB3 | 1 | 0.78148 | 0.77885 | 0.77885 | -2.632 | -0.003 |
| ff_hot | high gain | VB3 | 10 | 0.60166 | 0.56570 | 0.56566 | -35.959 | -0.036 |
| ff_hot | high gain | VCASH | awake | 1.38636 | 1.38636 | 1.38636 | +0.000 | +0.000 |
| ff_hot | high gain | VCASH | 0.15 | 1.38620 | 1.38620 | 1.38620 | -0.003 | -0.000 |
| ff_hot | high gain | VCASH | 1 | 1.38624 | 1.38619 | 1.38619 | -0.046 | -0.000 |
| ff_hot | high gain | VCASH | 10 | 1.38615 | 1.38526 | 1.38526 | -0.891 | -0.001 |
| ff_hot | low gain | VB1 | awake | 0.61610 | 0.61610 | 0.61610 | -0.000 | -0.000 |
| ff_hot | low gain | VB1 | 0.15 | 0.60408 | 0.60403 | 0.60403 | -0.047 | -0.000 |
| ff_hot | low gain | VB1 | 1 | 0.59489 | 0.59469 | 0.59469 | -0.204 | -0.000 |
| ff_hot | low gain | VB1 | 10 | 0.50450 | 0.50523 | 0.50523 | +0.725 | +0.002 |
| ff_hot | low gain | VB2 | awake | 0.81310 | 0.81310 | 0.81310 | +0.000 | +0.000 |
| ff_hot | low gain | VB2 | 0.15 | 0.82537 | 0.82527 | 0.82527 | -0.105 | -0.000 |
| ff_hot | low gain | VB2 | 1 | 0.80680 | 0.80270 | 0.80270 | -4.095 | -0.004 |
| ff_hot | low gain | VB2 | 10 | 0.58663 | 0.52735 | 0.52729 | -59.282 | -0.062 |
| ff_hot | low gain | VB3 | awake | 0.78895 | 0.78895 | 0.78895 | -0.000 | -0.000 |
| ff_hot | low gain | VB3 | 0.15 | 0.79444 | 0.79435 | 0.79435 | -0.090 | -0.000 |
| ff_hot | low gain | VB3 | 1 | 0.77868 | 0.77604 | 0.77604 | -2.641 | -0.003 |
| ff_hot | low gain | VB3 | 10 | 0.59931 | 0.56334 | 0.56330 | -35.970 | -0.036 |
| ff_hot | low gain | VCASH | awake | 1.38635 | 1.38635 | 1.38635 | +0.000 | +0.000 |
| ff_hot | low gain | VCASH | 0.15 | 1.38621 | 1.38620 | 1.38620 | -0.003 | -0.000 |
| ff_hot | low gain | VCASH | 1 | 1.38624 | 1.38619 | 1.38619 | -0.046 | -0.000 |
| ff_hot | low gain | VCASH | 10 | 1.38616 | 1.38527 | 1.38526 | -0.891 | -0.001 |

## Wake time against sleep time

Wake time in ns, from EN rising to the last instant the tone envelope lies outside 1 dB of its final. The warm wake after 2 us and the long-sleep wake from 0 V are the wake-up benches' own.

| corner | range | warm, 2 us | 0.15 ms | 1 ms | 10 ms | long sleep, from 0 V |
|---|---|---|---|---|---|---|
| tt | high gain | 33 | 43 | 43 | 44 | 403 |
| tt | low gain | 38 | 47 | 47 | 48 | 410 |
| ff_hot | high gain | 35 | 43 | 52 | 116 | 355 |
| ff_hot | low gain | 38 | 45 | 53 | 116 | 358 |

## Run times

Wall time of each run, from its deck being written to its log's last line, with two runs at a time on a shared machine.

| bench | run | wall (s) |
|---|---|---|
| sleep | ff_hot_hg_level_0.0 | 22 |
| sleep | ff_hot_hg_level_1.0 | 26 |
| sleep | tt_hg_level_0.0 | 29 |
| sleep | tt_hg_level_1.0 | 24 |
| sleep_default | ff_hot_hg_level_0.0 | 33 |
| sleep_default | ff_hot_hg_level_1.0 | 24 |
| sleep_default | tt_hg_level_0.0 | 31 |
| sleep_default | tt_hg_level_1.0 | 21 |
| sleep_tenth | ff_hot_hg_level_0.0 | 40 |
| sleep_tenth | ff_hot_hg_level_1.0 | 30 |
| sleep_tenth | tt_hg_level_0.0 | 24 |
| sleep_tenth | tt_hg_level_1.0 | 29 |
| wakeup_held | ff_hot_hg_0p15ms | 342 |
| wakeup_held | ff_hot_hg_10ms | 318 |
| wakeup_held | ff_hot_hg_1ms | 367 |
| wakeup_held | ff_hot_lg_0p15ms | 330 |
| wakeup_held | ff_hot_lg_10ms | 353 |
| wakeup_held | ff_hot_lg_1ms | 400 |
| wakeup_held | tt_hg_0p15ms | 482 |
| wakeup_held | tt_hg_10ms | 548 |
| wakeup_held | tt_hg_1ms | 481 |
| wakeup_held | tt_lg_0p15ms | 560 |
| wakeup_held | tt_lg_10ms | 341 |
| wakeup_held | tt_lg_1ms | 357 |
| wakeup_hg | ff_hot | 1107 |
| wakeup_hg | tt | 1073 |
| wakeup_lg | ff_hot | 1174 |
| wakeup_lg | tt | 1169 |

## Checks

- wakeup_hg at tt gave no figures, so its warm and long-sleep wakes are read from its first transient alone
- wakeup_lg at tt gave no figures, so its warm and long-sleep wakes are read from its first transient alone
- wakeup_hg at ff_hot gave no figures, so its warm and long-sleep wakes are read from its first transient alone
- wakeup_lg at ff_hot gave no figures, so its warm and long-sleep wakes are read from its first transient alone
