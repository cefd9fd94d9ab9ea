# CI time budget

CI must end within 60 minutes on a 2-core machine. The times below come from one run of `.ci/run` on a clean clone of the commit that balanced the loads of `X` and `Y`, with a copy of the shared folder beside it, pinned to two cores with `taskset -c 0,1`, with an empty `HOME`.

| Step | Time | Notes |
|---|---|---|
| `make test` | 84 s | venv and packages about 15 s, `make tables` about 11 s, pytest 57 s |
| `make all` | 44 s | render, layout, `signoff run` and the coupling check together |
| Layout (`akaread.layout`) | 2 s | Magic in batch |
| `signoff run signoff/readpath.toml` | about 40 s | spec 27 s (RC extraction, delay bench at three corners), drc 22 s, lvs 1 s and pex 1 s, run side by side, then the two planted faults 15 s |
| `python -m akaread coupling` | under 1 s | reads the extracted netlist that signoff wrote |
| Whole `.ci/run` | 129 s | |

`make tables` runs 15 sweep decks and 10 pair Monte Carlo decks (200 samples each). On the two pinned cores with two workers it took 10.3 s in that run and 10.9 s in a separate run (`python -m akaread tables --jobs 2` under `taskset -c 0,1`). With one worker per core on the 8-core development machine it took 3.9 s. Within pytest, `tests/test_trip.py` takes about 12 s (one bisection on the schematic at `tt_27`), and `tests/test_tables.py` about 7 s, most of it the fresh pair Monte Carlo of the area-law test (four decks of 200 samples). The planted Pelgrom fault runs that test twice (clean and patched), about 10 s.

Within pytest, the `neighbours` bench (eight slices) takes about 9 s at each of three corners, the delay test with its estimate about 3 s, and the layout tests that run Magic a few seconds. The `delay` bench runs in about 2 s per corner on one thread.

The offset Monte Carlo (40 samples) and the other two fault runs are not built yet. They will dominate the budget, and each will be added here with its measured time.
