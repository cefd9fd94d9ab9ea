# Device tables and Pelgrom coefficients

The sizing engine reads its device data from tables that `make tables` (`python -m akaread tables`) generates from the kit's models by batch ngspice. Nothing in them is typed in. They are written into `build/tables/` and rebuilt whenever `akaread/tables.py` or a template under `templates/sweeps/` changes.

## gm/ID tables

Each sweep deck (`templates/sweeps/mos_sweep.sp.j2`) holds one `sg13_lv_nmos` and one `sg13_lv_pmos` at each length and sweeps the gate from 0 to 1.2 V in 5 mV steps. The operating-point quantities of the PSP model (`ids`, `gm`, `gds`, `vdss` and the gate capacitances) are written by `wrdata` and read back with their column names checked.

| Setting | Value |
|---|---|
| Devices | `sg13_lv_nmos`, `sg13_lv_pmos` |
| Width | 4 um in two fingers of 2 um |
| Lengths | 0.13, 0.25, 0.5, 1 and 2 um |
| Bias | \|VDS\| = 0.6 V, body at source |
| Process corners | tt, ss, ff, sf, fs of `cornerMOSlv.lib` |
| Temperatures | -40, 27 and 125 C |

Each table (`build/tables/nmos_tt_27.json` and so on) holds, per length, VGS, ID/W, gm/ID, VDSAT (the model's `vdss`), gm/gds and fT = gm/(2π·Cgg), where Cgg includes both overlaps. A table starts at the peak of gm/ID and runs to the top of the sweep, so gm/ID falls and ID/W rises monotonically along it. The loader refuses a table where either does not.

`akaread.tables.Table` interpolates linearly in gm/ID (or in ID/W for a given current) and in log L between the two nearest lengths. ID/W, gm/gds and fT are close to power laws of L, so they are mixed geometrically. A gm/ID, a current density or a length outside the table raises an error, and so does a corner or temperature that has no table. ID/W is per micron of a 2 um finger, so a device with much narrower fingers sees a small narrow-width error.

`predict(device, corner, length, current, width)` returns the operating point (gm/ID, gm, VDSAT, gm/gds, fT) and the pair sigma of a device. `tests/test_tables.py` holds it against a fresh `.op` of a device that is in no table. A run of the same two points through `predict` and `operating_point` gave these errors against the simulation:

| Device | Corner | W/L (um), fingers | \|VGS\| | gm | VDSAT | fT (against PSP's `fug`) | gm/gds |
|---|---|---|---|---|---|---|---|
| `sg13_lv_nmos` | `tt_27` | 3/0.35, 2 | 0.55 V | 0.0% | +1.2% | -1.5% | -0.5% |
| `sg13_lv_pmos` | `ff_m40` | 6/0.7, 3 | 0.60 V | +0.5% | +1.6% | -1.4% | -2.1% |

The test allows 20%, so a factor of 2 in any of them fails it.

## Mismatch

Pelgrom coefficients are fitted to a two-device Monte Carlo with the kit's mismatch section `mos_tt_mismatch` at 27 C (`templates/sweeps/pelgrom.sp.j2`). Each deck holds a pair of square devices and a third device with `mm_ok=0`, which gives the nominal gm/ID. The gate is swept over two points in one DC run, |VGS| = 0.3 V (weak or moderate inversion) and 0.9 V (strong inversion), so each sample keeps its mismatch at both. `setseed` ahead of a loop of `reset` and `dc` gives a reproducible series per deck, with seeds 1000 to 1004 for NMOS and 1010 to 1014 for PMOS.

Every sample gives ln(I_A/I_B) = -(gm/ID)·ΔVT + Δβ/β at both biases, which we solve for ΔVT and Δβ/β of that sample. The spread of the model's own `vth` difference agrees with the solved ΔVT within 1% at every area (table below), which shows that the two-bias solution separates the two terms.

We ran 200 samples per area, five times the floor of 40, so that the sample sigma is within about 5% (1 sigma) and a 25% test tolerance is well clear of sampling noise. The fit is A·(W·L)^-1/2 through the origin, least squares on the relative error.

| Device | A_VT (fit) | A_VT (kit) | Residual, rms and worst | A_β (fit) | A_β (kit, with ΔW and ΔL) | Residual, rms and worst |
|---|---|---|---|---|---|---|
| `sg13_lv_nmos` | 5.55 mV·um | 5.52 mV·um | 3.3%, 4.8% | 0.93 %·um | 0.95 %·um | 3.5%, 5.3% |
| `sg13_lv_pmos` | 3.12 mV·um | 3.11 mV·um | 5.0%, 9.6% | 0.74 %·um | 0.79 %·um | 3.0%, 4.6% |

The kit column comes from `sg13g2_moslv_mismatch.lib`, which gives one-device sigmas: `delvto_mm` (3.9 mV·um NMOS, 2.2 mV·um PMOS) and `factuo_mm` (0.5 and 0.33 %·um) scaled by 1/sqrt(W·L), plus absolute ΔW of 4 nm and ΔL of 2 nm. A pair has sqrt(2) times each, and for square devices ΔW and ΔL also scale as 1/sqrt(W·L), which gives the β column. The fit therefore recovers the kit's own numbers within 1% for A_VT and 6% for A_β. `tests/test_tables.py` holds A_VT within 10% of the kit's value.

Per-area figures of the same run:

| Device | W = L (um) | Area (um2) | σ(ΔVT) solved | σ(Δvth) of the model | σ(ΔVT) of the fit | σ(Δβ/β) | gm/ID at 0.3 and 0.9 V |
|---|---|---|---|---|---|---|---|
| nmos | 0.5 | 0.25 | 11.25 mV | 11.20 mV | 11.11 mV | 1.81% | 20.7, 2.93 |
| nmos | 0.75 | 0.5625 | 7.06 mV | 7.05 mV | 7.40 mV | 1.18% | 18.8, 2.88 |
| nmos | 1 | 1 | 5.76 mV | 5.77 mV | 5.55 mV | 0.94% | 17.7, 2.85 |
| nmos | 2 | 4 | 2.87 mV | 2.87 mV | 2.78 mV | 0.49% | 15.8, 2.78 |
| nmos | 4 | 16 | 1.35 mV | 1.35 mV | 1.39 mV | 0.24% | 14.1, 2.69 |
| pmos | 0.5 | 0.25 | 5.94 mV | 5.92 mV | 6.24 mV | 1.46% | 29.0, 3.48 |
| pmos | 0.75 | 0.5625 | 4.11 mV | 4.10 mV | 4.16 mV | 0.97% | 29.2, 3.41 |
| pmos | 1 | 1 | 3.09 mV | 3.07 mV | 3.12 mV | 0.78% | 29.2, 3.39 |
| pmos | 2 | 4 | 1.73 mV | 1.72 mV | 1.56 mV | 0.38% | 29.0, 3.37 |
| pmos | 4 | 16 | 0.77 mV | 0.77 mV | 0.78 mV | 0.18% | 28.8, 3.38 |

![Pair sigma against 1/sqrt(W·L)](pelgrom.png)

`doc/pelgrom.png` is drawn by `doc/plot_pelgrom.py` from `build/tables/pelgrom.json` and committed with it.

The pair sigma of a current is sqrt((gm/ID·σ(ΔVT))² + σ(Δβ/β)²) at the device's gm/ID. The coefficients hold at every process corner, because the kit's mismatch parameters do not change with the corner. Only gm/ID does, and it comes from the corner's table.

## Area law test

An error in the area law can hide inside a total offset (design review O3), so `tests/test_tables.py` holds the law itself. It runs a fresh pair Monte Carlo of 200 samples (seeds 7000 and 7001) at 0.25 and 16 um2 for each device and requires the predicted σ(ΔVT) and σ(Δβ/β) within 25% of it. The planted fault `tests/faults/pelgrom_sqrt_area.patch` scales sigma by sqrt(W·L) instead, which predicts 4 times too little at 0.25 um2 and 16 times too much at 16 um2. `signoff run` applies it to a copy of the project and requires the area-law test to fail with "area law off".

## Run time

`make tables` runs 15 sweep decks and 10 Monte Carlo decks in a process pool, one ngspice thread per deck and one folder per deck under `build/runs/tables/`. The times are in `doc/ci_budget.md`.
