# Bench run times

CPU time of each bench at tt (1.8 V, 27 C) on the extracted core, one bench at a time with
`signoff sim signoff/dapwing.toml BENCH --corner tt --samples 0 -j 1` under `/usr/bin/time`. The
user and system times include signoff's own work, which extracts the six leaves and the kit buffer
before every run (about 6 s), and the Python measurement after the deck. They were taken on an
8-core AMD EPYC machine: the two wake-up benches side by side with nothing else running, and the
four short benches while a sign-off run kept the other seven cores busy. Treat them as a benchmark
and not as a bound.

| bench | user (s) | system (s) | wall (s) |
|---|---|---|---|
| sparam | 7.53 | 1.30 | 9.10 |
| noise | 8.26 | 1.38 | 9.85 |
| wakeup_hg | 482.3 | 2.86 | 484.2 |
| wakeup_lg | 468.9 | 2.85 | 471.0 |
| standby | 9.63 | 1.31 | 11.23 |
| power | 7.93 | 1.31 | 9.59 |
| model | 93.89 | 2.56 | 96.47 |

Each wake-up bench runs two transients: 6.5 us with the long-sleep and warm wakes, and 3.4 us after
a supply ramp, with a 40 ps step limit. Magic extracts every finger as a device, so the extracted
core has about 250 MOSFETs against about 45 on the schematic. With the 25 ps limit of the first cut
one extracted wake run took 740 s, over the 10 minutes a run may take on one core, and the limit
was raised (see the design notes). On the schematic the same benches took about 135 s each.

The model bench was timed the same way while helpers kept four other cores busy with two-tone
runs. Most of its time goes to the compression runs, twelve 20 ns transients with a 5 ps step
limit, and a second deck of them for any stage whose first amplitude showed too little or too
much compression. At tt that second deck holds stage two in high gain and stage one in low gain.

The kick bench was not timed this way. In the sign-off run of commit 5167f38 each of its runs, two
345 ns transients with a 20 ps step limit, finished within about a minute per corner while the
other benches kept the remaining cores busy. A run that oscillates forces steps of a few ps and
took 4 to 20 minutes on an earlier netlist, so the bench allows 20 minutes.

The hold-time benches of `make holdtime` (runs/holdtime.toml) were timed from each run's folder,
from its deck being written to its log's last line, two runs at a time while the machine's other
work kept its load near 11 on the 8 cores. runs/holdtime.md lists every run.

| bench | what it runs | tt wall (s) | ff_hot wall (s) |
|---|---|---|---|
| sleep, sleep_tenth, sleep_default | awake, then 10 ms asleep with a 2 us step limit, Gear, no tone | 21 to 31 | 22 to 40 |
| wakeup_held | one wake, 2.45 us at the 40 ps step limit, from the held nodes by `.ic` | 341 to 560 | 318 to 400 |

One wakeup_held run at tt, timed alone under `/usr/bin/time` with
`signoff sim runs/holdtime.toml wakeup_held --corner tt --samples 0 -j 1` while about ten other
simulations shared the machine, took 479.6 s of user time and 487 s of wall time. That is close to
the whole wakeup_hg bench above for a quarter of its simulated time, but the wakeup_hg figure was
taken with nothing else running, so the two are not comparable.

In the same `make holdtime` run the wakeup_hg and wakeup_lg benches at tt and ff_hot reached their
20-minute limit after about 18 minutes in their first transient and were stopped in the power-up
transient, so they gave no figures. runs/holdtime.md reads their long-sleep and warm wakes from the
first transient alone and fails for it.

On the machine of the sign-off run of commit 5dfec5c (8 cores of a 2 GHz AMD EPYC), with every
core busy (eight sign-off runs and three two-tone runs at once), each wake-up run took 34 to 38
minutes of wall time for both transients, and 26 minutes when fewer runs shared the machine, so the
wake-up benches allow 60 minutes and the model bench 30.
The whole `.ci/run` took 3938 s there, with three two-tone runs of `make iip3` beside it. The same
sparam run at tt, timed as above while that run kept every core busy, took 22.6 s of user time
against 7.5 s in the table.

## The linear range

The linear range added two states to the sparam, kick, standby and power benches, a second noise
run and the wakeup_lin bench. These times are wall times from each run folder, from its deck being
written to its post script's log, on the 8-core machine with seven to nine other simulations
running, at tt on the extracted leaves:

| bench | what changed | tt wall (s) |
|---|---|---|
| sparam | four states, band and wide sweeps each | 8 |
| noise | a second .noise run in the linear range | 13 |
| kick | four 345 ns transients in place of two | 341 |
| standby | four 5 us windows in place of two | 22 |
| power | a second settled window with LIN high | 8 |
| wakeup_lin | the wakeup_hg deck with LIN high | 1695 |
| iip3_lin (`make iip3`, runs/iip3.toml) | two-tone transient of 2.2 us at one level | 838 to 914 |

The kick bench now dominates the short benches, and wakeup_lin costs as much as either of the other
wake-up benches, so a whole sign-off runs fifteen wake-up runs where it ran ten.

The clean-clone `.ci/run` of commit ceeb711 took 103 minutes on this machine, against 66 minutes
for commit 5dfec5c. Its first ten wake-up runs took 44 to 47 minutes each while the two-tone runs
of the linear range, the crossings and the mismatch samples shared the machine with it (a load of
11 to 15 on 8 cores), the last two low-gain runs 38 and 39 minutes, and the five wakeup_lin runs,
which could start only after the model and kick runs had freed their cores, 31 to 34 minutes.

## Range switching

Wall times at tt on the extracted leaves, from each run's deck being written to its log's last
line, two runs at a time on an otherwise quiet machine:

| bench | what it runs | tt wall (s) |
|---|---|---|
| switch (edges 34 and 14) | two AC points and one 1.5 us transient at the 40 ps step limit | 205 |
| wake_change (runs/switching.toml) | 3.1 us at the 40 ps step limit, 2 us of it asleep | 464 to 502 |

The switch row's 25 runs (five edges at five corners, `signoff sim signoff/dapwing.toml switch
--corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 7`, commit c77e636) took 244 to 388 s each from the
deck being written to the post's log, with seven runs at once and two more simulations beside them.
A copy of the deck run to 2.5 us took 381 and 455 s at ss_cold, two runs at once beside the make
target.

Those runs used SPARSE 1.3, and the project's CI with the switch row (25 runs in the spec check and
25 again under the hg_slow fault) stopped at its 7200 s limit. The fault now reruns only the two HG
edges at tt (design notes, Simulation time). The wake-up, wake_change, kick and
switch decks now set KLU. A copy of the tt edge-12 run cut to 0.3 us, run by hand on one thread,
took 39 s of CPU with KLU against 60 s without. On commit f190fc3, with eleven to thirteen
simulations sharing the eight cores, the switch row's runs took 289 to 408 s each and the three
wake-up benches at ss_cold 1905 to 2034 s, so these figures are not comparable with the tables
above. An edge into or out of the lowest state runs at a 20 ps step limit: a 0.9 us copy of edge 14
at tt took 109 s at 40 ps, 164 s at 20 ps and 364 s at 10 ps of wall time, with a few other runs
beside it.
