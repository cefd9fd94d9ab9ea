# CI time budget

CI must end within 60 minutes on a 2-core machine. The times below come from one run of `.ci/run` on a clean clone of the commit that drew the mirror group (c57a1d6), with a copy of the shared folder beside it, pinned to two cores with `taskset -c 0,1`, with an empty `HOME`. The sign-off runs first, because the offset prediction test reads its Monte Carlo.

| Step | Time | Notes |
|---|---|---|
| `make all` | 2063 s | venv and packages, tables, sizes, render, layout of both planned blocks, our layout check, `signoff run` and the coupling check |
| `signoff run signoff/readpath.toml` | about 2030 s | spec 700 s, drc 17 s, lvs and pex 3 s, then the four planted faults 1302 s |
| `make test` | 150 s | pytest only, since the tables, sizes and sign-off report are up to date |
| Whole `.ci/run` | 2213 s (36.9 min) | |

The spec step runs six benches at three corners on the extracted slice and the offset bench over 40 mismatch samples at `tt_27`. Each run has one thread. On the 8-core development machine, run one at a time beside three others, the benches took:

| Bench | `tt_27` | `ss_125` | `ff_m40` |
|---|---|---|---|
| `delay` | 5.1 s | 4.8 s | 5.3 s |
| `energy` | 5.4 s | 4.6 s | 5.0 s |
| `offset` (one sample, 10 bisection steps) | 26.2 s | 24.5 s | 29.0 s |
| `clamp` | 5.1 s | 5.1 s | 5.4 s |
| `kickback` (two slices) | 12.1 s | 12.3 s | 13.8 s |
| `margin` (two reads, 9 bisection steps) | 30.1 s | 25.1 s | 28.7 s |

The 40 offset samples are about 17 minutes of one core, so they take most of the spec step. The planted fault `mirror_ref_half_width` rebuilds the sizes, netlist and layout in a copy of the project and runs the offset row alone over its 40 samples again, which is most of the fault step.

`make tables` runs 15 sweep decks and 10 pair Monte Carlo decks (200 samples each). On the two pinned cores with two workers it took 10.3 s in that run and 10.9 s in a separate run (`python -m akaread tables --jobs 2` under `taskset -c 0,1`). With one worker per core on the 8-core development machine it took 3.9 s. Within pytest, `tests/test_trip.py` takes about 12 s (one bisection on the schematic at `tt_27`), and `tests/test_tables.py` about 7 s, most of it the fresh pair Monte Carlo of the area-law test (four decks of 200 samples). The planted Pelgrom fault runs that test twice (clean and patched), about 10 s.

Within pytest, the `neighbours` bench (eight slices) takes about 9 s at each of three corners, the delay test with its estimate about 3 s, and the layout tests that run Magic a few seconds. `tests/test_sizing.py` takes about 35 s, most of it the two specifications that the engine must refuse (each a full engine run up to the refusal), the energy bench at two corners and the wired delay deck. The `delay` bench runs in about 2 s per corner on one thread.

The planted deleted dummy rebuilds the layout of both blocks in a copy and runs our layout check, which takes seconds. The fault step took 1302 s, against 854 s in the run before the mirror group. The time of each fault was not measured apart, so the share of the difference that each one takes is not known.

## Reference block

The reference block adds the `tempco`, `settle`, `loop` and `clamp_block` benches to the spec step, all on the block's schematic until it is laid out, and 40 mismatch samples of `tempco` at `tt_27` for the two spread rows. With `signoff sim signoff/readpath.toml BENCH -j 2` on two cores of the development machine, `tempco` took about 1 to 2 s per corner and per sample, `settle` (eight idle slices, 4 us) about 6 s per corner, and `loop` (two AC runs) about 2.5 s per corner. `clamp_block` holds eight extracted slices and their columns and takes about 1 to 2 minutes per corner. `make size` adds the block's engine (`python -m akaread size-bandgap`, about 20 s with its trims) and pytest about a minute for the block's tests and the clamp comparison.

A clean-clone `.ci/run` of commit 9c1a624, whose clamp row used the block, took 2683 s (44.7 min): `make all` 2455 s, of which spec 974 s and faults 1322 s, and `make test` 228 s. That run's `.ci/run` returned 0 although `make all` had failed, because its `step` helper swallowed the exit code inside `||`. The helper now passes the code on.
