# CI

## A failing configuration hid the next one

The `signoff` target of the Makefile stopped at the first configuration whose verdict was neither PASS nor OPEN. When `signoff/sawdex.toml` failed on an unlisted row, `signoff/txcore.toml` never ran, so that CI run said nothing about txcore's DRC, LVS or extraction. The target now runs every configuration, prints each verdict that fails, and exits non-zero at the end.

## CPU time

CI must finish within two hours on a two-core machine, so its CPU seconds, user and system of every child that `.ci/run` waits for, must stay under 6,000 s. `.ci/run` prints them at the end, beside its wall time.

| Commit | Wall time | User CPU | System CPU | In all | Conditions |
|---|---|---|---|---|---|
| 89c1bd0 | 1778 s | 9,407 s | 55 s | 9,462 s | clean clone, empty HOME, 8 cores, helpers reading files but running no simulation, an earlier session |
| 89c1bd0 (before) | 1357 s | 7,249 s | 43 s | 7,292 s | clean clone, empty HOME, 8 cores, idle, run first of a back-to-back pair |
| 78f4c9a (after) | 1340 s | 7,591 s | 51 s | 7,642 s | clean clone, empty HOME, 8 cores, idle, run straight after the one above |
| ded0843 | 1229 s | 6,910 s | 41 s | 6,951 s | clean clone, empty HOME, 8 cores, idle, 30 minutes after the pair, with KLU in every deck of the lane's deck function |
| 9a427c5 | 2936 s | 16,832 s | 102 s | 16,934 s | clean clone, empty HOME, 8 cores, with 2 to 4 other simulations of this session (make model-long, the port and model benches at tt) running beside it for its first 31 minutes |
| b4c133f | 2429 s | 14,932 s | 90 s | 15,022 s | clean clone, empty HOME, 8 cores, idle; the same circuits and benches as 9a427c5, and every value in values.csv equal to that run's |

The back-to-back pair ran from 02:34 to 03:19 UTC on 2026-12-25, each clone under `env -i` with only PATH, PDK_ROOT, FLOW_HOME, PYTHON_EXE and CI set, a new empty HOME, and a read-only copy of the shared folder beside it. `.ci/run` of 89c1bd0 does not print its CPU seconds yet, so both runs were wrapped in a shell that printed `times` after `.ci/run` had ended. For 78f4c9a that wrapper and `.ci/run`'s own line agree to the second. The first row was measured in an earlier session, not back to back with either, and the machine then read higher CPU for the same commit.

CI is therefore still over its budget of 6,000 s, by 1,642 s at 78f4c9a and by 951 s at ded0843. At ded0843 the model bench's step and transistor runs solve with KLU too, which gave the same figures in every row of values.csv as 78f4c9a. In the run of 78f4c9a the lane's 30 passes (four corners, ten mismatch samples and the 12.5 Gb/s stretch row, two passes each) took 4,584 s by the CPU seconds that the lane bench prints, against 5,143 s of wall time in the passes of 89c1bd0. KLU gives that saving. The split model bench (model_fit at four corners, the comparison at tt, and the model fault at tt) adds more than it saves. The levers on the lane's tolerances, step and eye search, and why each failed, are in the lane's design notes (CPU time of the lane runs). The cost follows the 862 PSP103 evaluations at each timepoint, 386 of them in each extracted txcore, and the eye phase and start offset move by one picosecond and up to 14% with any change of the solution, so no tolerance lever passed the 1% comparison.

In the run of 9a427c5 the lane's 32 passes (four corners, ten mismatch samples and the 12.5 Gb/s stretch row; the counted pass ran twice at ss_hot and in samples 1, 7 and 9) took 9,189 s by the CPU seconds that the lane bench prints, about 287 s a pass against about 153 s in the run of 78f4c9a. The lane runs of this session on the same machine without other load, eight at a time, took 211 to 279 s a pass, so the other simulations beside CI account for only part of the rise; the rest was not traced. The model_fit bench printed 969 s over its four corners and the model bench 535 s. The own row slicer_offset_corners adds 90 mismatch runs of the slicer bench, about 20 s each. The run of b4c133f, which changes only documents and plots against 9a427c5, ran on the idle machine: its 32 lane passes took 7,934 s (about 248 s a pass), the model_fit bench 946 s and the model bench 490 s, and the whole run 15,022 s, 2.5 times the budget. Each of the 120 slicer mismatch runs simulates the whole slicer deck, its timing and AC runs too, though the offset rows read only its offset search; a cheaper path for them was not tried.

The time of each lane pass is printed in the lane bench's log. In the earlier run of 89c1bd0 the 15 lane runs (four corners, ten mismatch samples and the 12.5 Gb/s stretch row) took 177 to 215 s for the first pass and 209 to 277 s for the second, about 6,450 s in all, and the model bench about 780 s over its four corners. Everything else (the block benches with their mismatch samples, the flow, DRC, LVS, the faults and pytest) took the remaining 2,200 s or so.
