# Self-test run time

The whole-macro self-test is the longest bench and runs 72 times in CI (4 corners, 48 mismatch samples, 16 samples at the bias extremes, 4 unbiased runs), so it was timed on its own before the CI run was sized.

One run at tt, on one thread with `method=gear`, 450 ns of transient at 3 ps steps with the sequencer co-simulated in Icarus, took 158 s of user CPU (162 s wall) in `signoff sim signoff/bogfern_lna.toml selftest --corner tt --samples 0`. That is above the 120 s the plan assumed.

What was tried: `reltol=1e-4` on top of `method=gear` cost about 20% more CPU on a 100 ns run (57.6 s against 47.6 s), so the configuration keeps `method=gear` alone. The run ends 20 ns after done rises at about 430 ns instead of at 520 ns. Eight runs in parallel each take somewhat longer than a run alone, and the whole spec check took 1567 s on 8 cores in a local `signoff run` of an earlier commit with the same runs.
The self-test later moved to trap at 8 ps on the extracted core (note on the self-test integration step).
