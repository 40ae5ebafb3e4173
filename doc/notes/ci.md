# CI

## A failing configuration hid the next one

The `signoff` target of the Makefile stopped at the first configuration whose verdict was neither PASS nor OPEN. When `signoff/sawdex.toml` failed on an unlisted row, `signoff/txcore.toml` never ran, so that CI run said nothing about txcore's DRC, LVS or extraction. The target now runs every configuration, prints each verdict that fails, and exits non-zero at the end.

## CPU time

CI must finish within two hours on a two-core machine, so its CPU seconds, user and system of every child that `.ci/run` waits for, must stay under 6,000 s. `.ci/run` prints them at the end, beside its wall time.

| Commit | Wall time | User CPU | System CPU | In all | Conditions |
|---|---|---|---|---|---|
| 89c1bd0 | 1778 s | 9,407 s | 55 s | 9,462 s | clean clone, empty HOME, 8 cores, no other simulation running |

The time of each lane pass is printed in the lane bench's log. In the run of 89c1bd0 the 15 lane runs (four corners, ten mismatch samples and the 12.5 Gb/s stretch row) took 177 to 215 s for the first pass and 209 to 277 s for the second, about 6,450 s in all, and the model bench about 780 s over its four corners. Everything else (the block benches with their mismatch samples, the flow, DRC, LVS, the faults and pytest) took the remaining 2,200 s or so.
