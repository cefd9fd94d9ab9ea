# Reference block

`bandgap` is the sub-1 V current-mode reference of the read column. It gives the column its reference current, by sinking the current of the eight slices' reference fingers from `VPREF`, the clamp gate bias `VCLAMP`, the bitline hold level `VBL` (0.2 V) and a 0.5 V bandgap voltage `VREF`. It is built from `npn13G2`, `rppd`, `cap_cmim` and `sg13_lv` devices only. Every size comes from the engine (`python -m akaread size-bandgap`, `akaread/reference/engine.py`), which writes `build/sizing/bandgap.json`, and the netlist is rendered from `templates/cells/bandgap.spice.j2`. The block has no layout yet. Until it has one, the sign-off measures its rows on the schematic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `EN` | input | enable; the block draws no current while it is low |
| `VREF` | output | 0.5 V bandgap voltage, for high-impedance loads |
| `VPREF` | inout | sinks the current of the column's eight reference fingers, 8 x 1/4 x `I_REF` |
| `VCLAMP` | output | clamp gate bias, decoupled on the block |
| `VBL` | output | 0.2 V bitline hold level, decoupled on the block |
| `VDD`, `VSS` | supply | 1.2 V, 0 V |

## Design

The core is a Banba current-mode bandgap with divided resistors. Branch A holds `Q1`, one diode-connected `npn13G2`, in parallel with `R2A_A` and `R2B_A` to `VSS`. Branch B holds `R1` in series with `Q2`, which is eight separate `npn13G2` instances in parallel, in parallel with `R2A_B` and `R2B_B`. Separate instances matter because the kit's HBT mismatch is one area factor per instance. Each branch is fed by three PMOS units (4/4 um) whose gates are on `pg`. The amplifier reads the taps between the two `R2` segments, at half of each diode voltage, because at 1 uA the base-emitter voltage of `npn13G2` spans 0.45 to 0.76 V over the temperature range and no input pair covers that at 1.2 V. The taps sit at 0.28 to 0.38 V, so a PMOS input pair works everywhere.

The amplifier has two stages. The first stage is a PMOS input pair (12 fingers of 5/4 um per device) with a tail of two units and an NMOS mirror load (1/8 um). Its output `amp_o` drives three NMOS devices of the load's size (`MN_DRIVE*`), which sink the current of a diode-connected master of three units whose gate and drain are `pg`. The drive devices carry the load's current density, so `amp_o` rests at the load's gate voltage and both input devices see the same drain voltage over every corner and temperature. Without this the first stage's systematic offset moved `VREF` by several percent in the first prototype. A `cap_cmim` of 45 by 45 um (3 pF) in series with a 50 kohm `rppd` (`R_ZERO`) sets the dominant pole at `amp_o` and a zero under the crossover.

Three outputs copy the branch current with three more units each. `VREF` is the current of one copy through `R3A` and `R3B`, and the tap between them (`v02`) is 0.2 V. A second copy feeds a diode-connected NMOS (`MN_SINK_D`, 4/4 um), and eight NMOS fingers of the same size (`MN_SINK0` to `MN_SINK7`) sink one finger's share each from `VPREF`. The branch current is the finger share (1/4) of `I_REF`. `I_REF` is a bandgap voltage over an `rppd` of the cells' width, so it follows the cells over the resistor corners.

`VCLAMP` is the gate and drain of a replica of the slice's clamp (`MN_REPLICA`, 10/0.25 um, ten fingers), fed by eleven units, which is 11/3 of the branch current and the geometric mean of the two cell currents. Its source is `VBL`. A shunt regulator holds `VBL` at `v02`. Its five-transistor amplifier (input pair 8/2 um, load 4/4 um, tail one unit) drives 22 NMOS devices of the load's size from `VBL` to `VSS`, so `VBL` can take any charge that the bitlines return. A `cap_cmim` of 45 by 45 um from `sh_g` to `VBL` splits the two poles of this loop. `VCLAMP` and `VBL` each have about 4.6 to 4.8 pF of `cap_cmim` to `VSS`.

The start-up watches a copy of `Q1`'s collector current. `Q_DET` has its base on `Q1`'s node, and its collector current reaches a PMOS diode (`MP_DET_D`) through `MN_DET_CAS`, whose gate is `EN`. Four copies of that PMOS current are compared at `det` with the current of `MN_DET_REF` (0.5/60 um, gate on `EN`). While the copy is below it, `det` is low and `MP_START` (1/2 um, gate on `det`) lifts `amp_o`, which turns the drive and so the whole mirror on. `MN_DET_CAS` keeps the collector of `Q_DET` below `EN` less a threshold, because `dp` rests near `VDD` while the block is off and the edge of `EN` lifted it to 1.73 V in a first version.

While `EN` is low, `MP_PG_OFF` holds `pg` at `VDD`, `MN_AMP_OFF` and `MN_SHUNT_OFF` hold `amp_o` and `sh_g` at `VSS`, `MP_DET_OFF` holds `det` high, and `MN_DET_REF` and `MN_DET_CAS` are off, so no path draws current. With `EN` low the supply current of the block and the eight reference fingers was 9.3 nA at `tt_27`, 175 nA at `ss_125` and 2.2 nA at `ff_m40`, all leakage, most of it through the idle sink fingers (engine deck `bandgap_op` with `EN` at 0, as `test_block_draws_only_leakage_while_disabled` runs it, one run at commit d1dbbc6).

## Engine rules

Each rule reports its prediction in `build/sizing/bandgap.json`. The figures below are from `python -m akaread size-bandgap` in the `make all` run of commit d1dbbc6, and the simulated figures from its sign-off, unless a row names another run.

| Rule | Prediction | Simulation |
|---|---|---|
| zero-TC `R2`/`R1` from the simulated base-emitter voltage of `Q1` and its difference to the `Q2` group, at the middle of the range | 6.54, 6.39 and 6.66 at `tt_27`, `ss_125` and `ff_m40`, 6.53 chosen, peak of `VREF` at 35 C (`tt_27`) | the ratio that levels `VREF` between -40 and 125 C, from the ends of the `tempco` bench at `tt_27`, is 6.76; `VREF` bends upward and peaks at an end of the range (-40 C) |
| `R2` for the branch current, `R3` for 0.5 V, trimmed three times on the block (core resistors by 1.081, `R3` by 1.063) | from the drawn lengths and the simulated Vbe curve, `VREF` 0.4963 V and `I_REF` 22.28 uA | 0.4986 V and 23.79 uA from the `tempco` bench at `tt_27` |
| input pair for a 3-sigma offset under 2.3 mV at the taps | 12 fingers, sigma 0.61 mV | 0.67 mV sigma over 40 samples of the first stage alone (`akaread.reference.engine.amplifier_monte_carlo`) |
| core loop time constant, first-stage gm times the open-loop slope of the taps over the `amp_o` capacitor | 0.178 us at `tt_27` | 0.215 us from the `settle` bench |
| spread over mismatch | `VREF` 1.98 %, sink current 2.22 % at one sigma | 2.94 % and 2.96 % over 40 samples at `tt_27` (`signoff sim signoff/readpath.toml tempco --samples 40`) |
| decoupling from eight slices' charge in one read (clamp gate charge for a 40 mV source step against 2 mV, bitline charge for a 40 mV return against 4 mV) | 4.80 pF on `VCLAMP`, 4.56 pF on `VBL`, steps of 4.01 mV on `VBL` and 6.01 mV on `VCLAMP`, which as the replica's gate carries the step of `VBL` on top of its own | at most 5.84 mV on `VBL` and 4.70 mV on `VCLAMP` in `clamp_block` at `tt_27`, 1.46 and 0.78 times the prediction |
| start-up window, as a `Q1` current | zero state at about 0.002 uA, threshold 0.35, 0.22 and 0.51 uA, operating current 1.96, 2.34 and 1.69 uA at `tt_27`, `ss_125` and `ff_m40` | every power-up sample started |

The zero-state current is the largest `Q1` current, in an open-loop sweep of the forced `amp_o`, at which the taps differ by less than the amplifier's 3-sigma offset. Below it the amplifier can rest with its offset. The rule refuses a threshold outside the window at any corner (`bandgap.check_startup`). The worst corner is `ff_m40`, where the operating current is 3.3 times the threshold.

## Figures

The rows below are from the sign-off of commit d1dbbc6 (`make all`, `build/signoff/readpath/spec/`), on the block's schematic with the extracted slice where a bench holds slices. The column disturbance below comes from the `clamp_block` runs of the same sign-off.

| Bench | Figure | `tt_27` | `ss_125` | `ff_m40` |
|---|---|---|---|---|
| `tempco` | `VREF` at 27 C | 0.4986 V | 0.5010 V | 0.4971 V |
| `tempco` | `vref_dev_pct` (stretch row 2 %) | 0.077 % | 0.075 % | 0.245 % |
| `tempco` | current sunk from `VPREF` | 47.59 uA | 42.88 uA | 53.37 uA |
| `settle` | `settle_us` (stretch row 1 us) | 1.22 us | 1.82 us | 1.01 us |
| `settle` | time constant of the sink current | 0.215 us | 0.430 us | 0.126 us |
| `loop` | core loop phase margin (goal 55 degrees) | 75.0 | 88.0 | 58.9 |
| `loop` | core loop crossover, DC gain | 0.81 MHz, 32.7 dB | 0.36 MHz, 21.7 dB | 1.37 MHz, 34.7 dB |
| `loop` | shunt loop phase margin (goal 55 degrees) | 81.3 | 81.5 | 80.5 |
| `loop` | shunt loop crossover, DC gain | 3.35 MHz, 59.5 dB | 2.23 MHz, 56.5 dB | 4.62 MHz, 60.9 dB |

The loops are broken at a point the block names (`akaread/reference/loop.py`): the core loop at the gates of `MN_DRIVE*`, the shunt loop at the gates of `MN_SHUNT*`. Middlebrook's double injection gives the loop gain there.

The block draws 72.6 uA at `tt_27` beyond the 47.6 uA that it sinks from `VPREF` (from the engine's operating point, supply less sink), 63 uA at `ss_125` and 84 uA at `ff_m40`.

The sink current follows the stand-in's 2 `I_REF` within +0.02 %, -0.62 % and +1.86 % at `tt_27`, `ss_125` and `ff_m40`. The stand-in sets `I_REF` as 0.2 V over an `rppd` of the cells' width, so this is how `I_REF` follows the cells over the resistor corners (typical, wcs at 125 C and bcs at -40 C).

## Column disturbance

`clamp_block` runs eight slices on the block's lines, all reading together, an LRS cell in the first cycle and an HRS cell in the second. Each line's excursion is taken against its level just before `EN` rises, and the time back is the last time within the cycle that the line is more than 1 mV away.

| Line | Read | `tt_27` | `ss_125` | `ff_m40` |
|---|---|---|---|---|
| `VPREF` | LRS | 104.8 mV, not back | 111.6 mV, not back | 97.4 mV, not back |
| `VPREF` | HRS | 100.3 mV, not back | 108.1 mV, not back | 92.5 mV, not back |
| `VCLAMP` | LRS | 4.70 mV, not back | 4.81 mV, not back | 4.60 mV, not back |
| `VCLAMP` | HRS | 2.77 mV, 4.14 ns | 2.60 mV, 3.79 ns | 3.03 mV, 4.13 ns |
| `VBL` | LRS | 5.67 mV, not back | 5.23 mV, not back | 6.13 mV, not back |
| `VBL` | HRS | 5.84 mV, 3.93 ns | 5.32 mV, 4.01 ns | 6.34 mV, 3.88 ns |

"Not back" means the line was still more than 1 mV away at the end of the 5 ns cycle. `VBL` starts the HRS read 4 to 6 mV below 0.2 V, because it has not recovered from the LRS read. The `VPREF` swing is the slices' own (their gate lines are tied to `VPREF` between reads), and the stand-in shows it too. The bitline levels were 0.1626 to 0.2212 V at `tt_27`, 0.1605 to 0.2266 V at `ss_125` and 0.1658 to 0.2196 V at `ff_m40`, so the LRS level at `ss_125` is 0.5 mV above the 0.16 V limit. With pytest's schematic slices at `tt_27` they sit 2.0 to 2.6 % below the stand-in's, because `VCLAMP` sags while eight slices read. The binding clamp row keeps the stand-in until the block is laid out, and `clamp_block` is printed as a stretch row.

The `neighbours` bench (pytest, `tests/test_neighbours.py`) also runs on the block now: eight schematic slices on one `VPREF` line and a 1 ohm per slice rail, a cell 2 uA below and then 2 uA above `I_REF` beside seven neighbours in the other state. Slice 0 read its own cell correctly at `tt_27`, `ss_125` and `ff_m40` in the `make test` run of commit d1dbbc6.

## Power-up

`python -m akaread powerup` (`make powerup`) ramps `VDD` and `EN` together from 0 to 1.2 V in 1 us with eight idle slices on the lines, over 40 mismatch samples (seeds 1 to 40, every mismatch section of the kit), and counts a sample as started when `VREF`, `VCLAMP` and the sink current stay within 2 % of their 6 us values from 5 us on and the sink current is above half of the nominal run's. In one run of `make powerup` at commit d1dbbc6, with Gear integration, 40 of 40 samples started at `ff_m40` and 40 of 40 at `ss_m40`. `VREF` had a sigma of 11.9 mV at both (0.4765 to 0.5381 V at `ff_m40`). The highest collector-emitter voltage of any `npn13G2` was 1.014 V. With trapezoidal integration one `ss_m40` sample (seed 18) stopped at 1.59 us on a timestep failure in `Q_DET`. The same sample started with Gear integration, which the bench now uses.

The highest collector-emitter voltage in the sign-off benches is 0.770 V in `tempco` and 1.25 V in `settle`, where the 50 ps edge of `EN` lifts the collector of `Q_DET` through the cascode.

## Open items

- The block is not laid out. DRC, LVS and extraction of it come next.
- The settling row (1 us) is missed at every corner. The core loop's time constant at `ss_125` (0.43 us) alone needs about 2 us for 1 %.
- The spreads of `VREF` and of the sink current (2.9 % and 3.0 % at one sigma) exceed our own 2.5 % target, and the engine predicts them 1.3 to 1.5 times low.
- The `loop` bench finds its break points by device name, which extraction renumbers.
