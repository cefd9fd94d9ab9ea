# CI time budget

CI must end within 60 minutes on a 2-core machine. The times below come from one run of `.ci/run` on a clean clone of commit 30efaf7 with a copy of the shared folder beside it, pinned to two cores with `taskset -c 0,1`, with an empty `HOME`.

| Step | Time | Notes |
|---|---|---|
| `make test` | 42 s | venv and packages about 10 s, pytest 32 s |
| `make all` | 21 s | render, layout and `signoff run` together |
| Layout (`akaread.layout`) | 2 s | Magic in batch |
| `signoff run signoff/readpath.toml` | 19 s | spec 16 s (RC extraction, delay bench at three corners), drc 14 s, lvs 1 s and pex 2 s, run side by side, then the planted latch short 3 s |
| Whole `.ci/run` | 64 s | |

Within pytest, the `neighbours` bench (eight slices) takes about 9 s at each of three corners, the delay test with its estimate about 3 s, and the layout tests that run Magic a few seconds. The `delay` bench runs in about 2 s per corner on one thread.

The offset Monte Carlo (40 samples) and the other three fault runs are not built yet. They will dominate the budget, and each will be added here with its measured time.
