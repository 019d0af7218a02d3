# Range switching

Written by `make switching` on 2026-12-24 from commit 541ef53, on the extracted leaves.
The commands below exited with status 1.

```
signoff sim signoff/dapwing.toml switch --corner tt --samples 0 --at edge=34,43,24,42,14,41,23,32
signoff sim runs/switching.toml wake_change --corner tt --samples 0 --at change=12,21
```

## Awake edges (edge = 10*a + b, states 1 hg, 2 lg, 3 lin, 4 lowest), time in ns


## Wakes after HG changed in sleep (change 12 high to low gain, 21 the reverse)

| figure, change | tt |
|---|---|
| wake_ns, 12 | 5.53 |
| wake_ns, 21 | 37.4 |
| gain_db, 12 | 10.1 |
| gain_db, 21 | 21.4 |
