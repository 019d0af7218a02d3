# Bench run times

CPU time of each bench at tt (1.8 V, 27 C) on the schematic, one bench at a time with
`signoff sim signoff/dapwing.toml BENCH --corner tt --samples 0 -j 1` under `/usr/bin/time`. The
user and system times include signoff's own work and the Python measurement after the deck. They
were taken on an 8-core AMD EPYC machine with little else running, so treat them as a benchmark
and not as a bound.

| bench | user (s) | system (s) | wall (s) |
|---|---|---|---|
| sparam | 1.84 | 0.16 | 1.27 |
| noise | 1.81 | 0.13 | 1.17 |
| wakeup_hg | 136.0 | 0.56 | 135.7 |
| wakeup_lg | 134.5 | 0.52 | 134.1 |
| standby | 2.31 | 0.13 | 1.65 |
| power | 1.91 | 0.12 | 1.22 |

Each wake-up bench runs two transients: 6.5 us with the long-sleep and warm wakes, and 3.4 us after
a supply ramp, with the tone on only around each wake and a 25 ps step limit. At about 2.3 minutes
they stay well inside the 8 minutes allowed for one core. The whole sign-off run over five corners
and the mismatch samples took 5 minutes 22 seconds of wall time with `-j 8`.
