# CI time budget

CI must end within 60 minutes on a 2-core machine. The times below come from one run of `.ci/run` on a clean clone of commit 83f9865, with the shared folder beside it, pinned to two cores with `taskset -c 0,1` and with an empty `HOME`. The sign-off runs first, because the prediction tests read its Monte Carlo and its bench runs.

| Step | Time | Notes |
|---|---|---|
| `apt` | not run | every system package was already installed |
| `make all` | 3076 s | venv and packages, tables, sizes, render, layout of both planned blocks, our layout check, views, `signoff run signoff/readpath.toml` and the coupling check |
| of which `signoff run` | about 2875 s | drc 19 s, lvs 1 s, pex 3 s, spec 2102 s, faults 731 s (four planted faults), the other checks under 1 s each |
| of which everything before the sign-off | about 200 s | by difference; `make tables` printed 15.0 s and the slice's engine 30.7 s |
| `make test` | 162 s | pytest only (471 passed, 4 listed misses), since the tables, sizes and sign-off report were up to date |
| Whole `.ci/run` | 3238 s (54.0 min) | |

The spec step runs the slice's benches at three corners on the extracted slice, the offset bench over 40 mismatch samples at `tt_27` and `offset_fresh` over 80 more, and the reference block's benches on its schematic (`tempco` with 40 mismatch samples at `tt_27`, `settle`, `loop`, `clamp_block` and `clamp_repeat` with eight extracted slices on the block). In this run, from the times of the run folders, the 40 offset samples took about 6.5 minutes on the two cores, the three `clamp_repeat` runs (24 reads each) ended 11, 12 and 18 minutes into the spec step, and the 80 `offset_fresh` samples took about 16 minutes at its end. The fault step rebuilds the project in a copy for each planted fault, and `mirror_ref_half_width` runs the offset row alone over its 40 samples again, which is most of that step.

A second run in the same way on commit 2e58b80, which changes only comments and notes, took 2254 s (37.6 min: spec 1363 s, faults 592 s, `make test` 133 s) with the same figures, while the machine's other cores were idle; during the first run they were running other simulations, so the first run is the one budgeted. At commit 0802539, before `clamp_repeat` and `offset_fresh`, the same run took 1384 s (spec 447 s, faults 609 s). The whole run now leaves 6 minutes under the limit, so a new bench must pay for its time elsewhere.

A run in the same way on commit 068a3f1, which draws `MP_DRAIN_Y` longer and the NMOS latch pair at 0.5 um and integrates for 0.4 ns, took 2383 s (39.7 min: spec 1364 s, faults 664 s, `make test` 183 s with 478 passed and 4 listed misses) while the machine's other cores were idle, so the longer integration added no time that shows against the run on 2e58b80.

## What made the benches faster

At commit c249118 a clean-clone run took 2380 s (39.7 min): spec 904 s and faults 1126 s. Two changes brought the spec and fault steps from 2030 s to 1056 s.

- The read transients take a largest time step of 20 ps instead of 5 ps (`step_ps` in `specs/column.toml`). On the extracted slice of commit d1dbbc6, copies of the sign-off's decks gave, at 20 ps against 5 ps, sensing delays within 0.32 %, energies within 0.26 %, bitline levels within 0.02 mV and read margins within 0.01 uA at all three corners, and kickback within 1.4 % (2.197 against 2.166 mV at `ff_m40`, HRS). Each run took 2 to 3 times less. At 50 ps the delay moved by 0.6 %, so 20 ps was kept.
- The offset bench starts its search 3 uA below and above `I_REF` and widens by twice where the trip lies outside, instead of halving 0 to 3·I_REF, so 12 reads give a resolution of 0.02 to 0.05 uA where 10 gave 0.07 to 0.28 uA. One sample took 14.6 s on one core of the development machine, against 26 to 29 s before.

### Offset of the two benches on the same seeds

The old bench is the one of commit d1dbbc6, which already counts a read with neither or both outputs past half the supply as unresolved. Its 10 reads leave a resolution of up to 0.28 uA where a sample has unresolved reads, so it was also run with 16 reads (the same deck with its read count raised) to give a reference finer than the comparison's 0.1 uA. The new bench is the one of commit 4ff5610. Both ran on the extracted slice of the same layout, seeds 1 to 5 at `tt_27` and at `ss_125` (`signoff sim signoff/readpath.toml offset --corner tt_27,ss_125 --samples 5`, and the sign-off's runs for the old bench), once.

| Corner | Seed | Old bench, 10 reads | Old bench, 16 reads | New bench, 12 reads | New less old (16 reads) | Band, old (16) and new |
|---|---|---|---|---|---|---|
| `tt_27` | 1 | +2.190 uA (resolution 0.139) | +2.168 uA (0.017) | +2.174 uA (0.023) | +0.005 uA | 0.20, 0.18 uA |
| `tt_27` | 2 | +1.712 uA (resolution 0.070) | +1.756 uA (0.009) | +1.759 uA (0.023) | +0.003 uA | 0.17, 0.18 uA |
| `tt_27` | 3 | +1.073 uA (resolution 0.070) | +1.102 uA (0.009) | +1.081 uA (0.023) | -0.021 uA | 0.18, 0.19 uA |
| `tt_27` | 4 | +0.998 uA (resolution 0.070) | +1.018 uA (0.009) | +1.021 uA (0.023) | +0.003 uA | 0.15, 0.15 uA |
| `tt_27` | 5 | +0.718 uA (resolution 0.279) | +0.674 uA (0.035) | +0.693 uA (0.047) | +0.019 uA | 0.16, 0.21 uA |
| `ss_125` | 1 | +2.126 uA (resolution 0.139) | +2.178 uA (0.017) | +2.197 uA (0.094) | +0.019 uA | 0.98, 0.98 uA |
| `ss_125` | 2 | +1.753 uA (resolution 0.139) | +1.793 uA (0.017) | +1.772 uA (0.047) | -0.020 uA | 0.93, 0.96 uA |
| `ss_125` | 3 | +1.258 uA (resolution 0.279) | +1.118 uA (0.035) | +1.110 uA (0.047) | -0.009 uA | 0.91, 0.94 uA |
| `ss_125` | 4 | +1.161 uA (resolution 0.279) | +1.057 uA (0.035) | +1.057 uA (0.047) | +0.001 uA | 0.84, 0.84 uA |
| `ss_125` | 5 | +0.957 uA (resolution 0.279) | +0.852 uA (0.035) | +0.853 uA (0.047) | +0.001 uA | 0.84, 0.84 uA |

The new bench lies within 0.021 uA of the old bench with 16 reads on every seed. Against the old bench with its own 10 reads it lies within 0.047 uA at `tt_27` but differs by up to 0.148 uA at `ss_125`, where the old bench's resolution is 0.279 uA. The planted fault `mirror_ref_half_width` still fails its row in the sign-off of this run: the halved reference copy puts the trip near I_REF/2 (12.76 uA against an `I_REF` of 23.98 uA in sample 1, offset -11.21 uA), which the search reached by widening downward, and mean and 3 sigma reach -13.67 uA.

## Budget for the next blocks

The reference block's layout and the array are not built yet. At the 2-core time of the run above they do not fit: the estimates of commit 282d855 were about 60 s for the block's drc, lvs and pex, 150 s for its benches on the extracted block and 750 s for the array pattern bench on a 3 ns cycle, which would take the whole run to about 70 minutes. Before they are added, the benches must get faster or fewer: `clamp_block` repeats the first read of `clamp_repeat`, and the array bench can take over `clamp_repeat`'s back-to-back reads once it reads the block's lines.
