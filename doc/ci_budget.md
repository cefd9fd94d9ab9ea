# CI time budget

CI must end within 60 minutes on a 2-core machine. The times below come from one run of `.ci/run` on a clean clone of the commit that brought the sizing engine, with a copy of the shared folder beside it, pinned to two cores with `taskset -c 0,1`, with an empty `HOME`.

| Step | Time | Notes |
|---|---|---|
| `make test` | 119 s | venv and packages about 12 s, `make tables` 8 s, `make size` 18 s, pytest 80 s |
| `make all` | 27 s | render, layout, `signoff run` and the coupling check together |
| Layout (`akaread.layout`) | 2 s | Magic in batch |
| `signoff run signoff/readpath.toml` | about 25 s | spec 14 s (RC extraction, delay bench at three corners), drc 13 s, lvs and pex 1 s, run side by side, then the two planted faults 11 s |
| `python -m akaread coupling` | under 1 s | reads the extracted netlist that signoff wrote |
| Whole `.ci/run` | 147 s | |

The sizing engine runs on one core. Most of its time goes to the DC operating points that trim the cells and find the clamp levels for three pairs, and to the latch estimates of every latch width and integration at two corners.

`make tables` runs 15 sweep decks and 10 pair Monte Carlo decks (200 samples each). On the two pinned cores with two workers it took 10.3 s in that run and 10.9 s in a separate run (`python -m akaread tables --jobs 2` under `taskset -c 0,1`). With one worker per core on the 8-core development machine it took 3.9 s. Within pytest, `tests/test_trip.py` takes about 12 s (one bisection on the schematic at `tt_27`), and `tests/test_tables.py` about 7 s, most of it the fresh pair Monte Carlo of the area-law test (four decks of 200 samples). The planted Pelgrom fault runs that test twice (clean and patched), about 10 s.

Within pytest, the `neighbours` bench (eight slices) takes about 9 s at each of three corners, the delay test with its estimate about 3 s, and the layout tests that run Magic a few seconds. `tests/test_sizing.py` takes about 35 s, most of it the two specifications that the engine must refuse (each a full engine run up to the refusal), the energy bench at two corners and the wired delay deck. The `delay` bench runs in about 2 s per corner on one thread.

The offset Monte Carlo (40 samples) and the other two fault runs are not built yet. They will dominate the budget, and each will be added here with its measured time.
