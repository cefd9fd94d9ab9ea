# Reference block

`bandgap` is the sub-1 V current-mode reference of the read column. It gives the column its reference current, by sinking the current of the eight slices' reference fingers from `VPREF`, the clamp gate bias `VCLAMP`, the bitline hold level `VBL` (0.2 V) and a 0.5 V bandgap voltage `VREF`. It is built from `npn13G2`, `rppd`, `cap_cmim` and `sg13_lv` devices only. Every size comes from the engine (`python -m akaread size-bandgap`, `akaread/reference/engine.py`), which writes `build/sizing/bandgap.json`, and the netlist is rendered from `templates/cells/bandgap.spice.j2`. The block has no layout yet. Until it has one, the sign-off measures its rows on the schematic.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `EN` | input | enable; the block draws no current while it is low |
| `VREF` | output | 0.5 V bandgap voltage, for high-impedance loads |
| `VPREF` | inout | sinks the current of the column's eight reference fingers, 8 x 1/4 x `I_REF` |
| `VCLAMP` | output | clamp gate bias, decoupled on the block |
| `VBL` | output | 0.2 V bitline hold level, from its own buffer at the replica's source level, decoupled on the block |
| `VDD`, `VSS` | supply | 1.2 V, 0 V |

## Design

The core is a Banba current-mode bandgap with divided resistors. Branch A holds `Q1`, one diode-connected `npn13G2`, in parallel with `R2A_A` and `R2B_A` to `VSS`. Branch B holds `R1` in series with `Q2`, which is eight separate `npn13G2` instances in parallel, in parallel with `R2A_B` and `R2B_B`. Separate instances matter because the kit's HBT mismatch is one area factor per instance. Each branch is fed by three PMOS units (4/4 um) whose gates are on `pg`. The amplifier reads the taps between the two `R2` segments, at half of each diode voltage, because at 1 uA the base-emitter voltage of `npn13G2` spans 0.45 to 0.76 V over the temperature range and no input pair covers that at 1.2 V. The taps sit at 0.28 to 0.38 V, so a PMOS input pair works everywhere.

The amplifier has two stages. The first stage is a PMOS input pair (12 fingers of 5/4 um per device) with a tail of two units and an NMOS mirror load (1/8 um). Its output `amp_o` drives three NMOS devices of the load's size (`MN_DRIVE*`), which sink the current of a diode-connected master of three units whose gate and drain are `pg`. The drive devices carry the load's current density, so `amp_o` rests at the load's gate voltage and both input devices see the same drain voltage over every corner and temperature. Without this the first stage's systematic offset moved `VREF` by several percent in the first prototype. A `cap_cmim` of 45 by 45 um (3 pF) in series with a 50 kohm `rppd` (`R_ZERO`) sets the dominant pole at `amp_o` and a zero under the crossover.

Three outputs copy the branch current with three more units each. `VREF` is the current of one copy through `R3A` and `R3B`, and the tap between them (`v02`) is 0.2 V. A second copy feeds a diode-connected NMOS (`MN_SINK_D`, 4/4 um), and eight NMOS fingers of the same size (`MN_SINK0` to `MN_SINK7`) sink one finger's share each from `VPREF`. The branch current is the finger share (1/4) of `I_REF`. `I_REF` is a bandgap voltage over an `rppd` of the cells' width, so it follows the cells over the resistor corners.

`VCLAMP` is the gate and drain of a replica of the slice's clamp (`MN_REPLICA`, 10/0.25 um, ten fingers), fed by eleven units, which is 11/3 of the branch current and the geometric mean of the two cell currents. Its source `rsrc` carries nothing but the replica's current. A shunt regulator holds `rsrc` at `v02`. Its five-transistor amplifier (input pair 8/2 um, load 4/4 um, tail one unit) drives 22 NMOS devices of the load's size from `rsrc` to `VSS`. A `cap_cmim` of 45 by 45 um from `sh_g` to `rsrc` splits the two poles of this loop, and `rsrc` has a `cap_cmim` of its own to `VSS`.

`VBL` is driven by a buffer of its own, so the bitlines' charge never reaches the replica. `MN_VBL_FOLLOW` is the replica's shape at twice its width (20/0.25 um), with its gate on `VCLAMP`, and it gives the charge that the bitlines draw at once. A PMOS diode (`MP_VBL_DROP`, 6/1 um) above it keeps its drain about 0.14 V below the replica's drain and in saturation, so at rest it carries 0.88 times twice the replica's current. A second five-transistor amplifier of the shunt's sizes compares `VBL` with `rsrc` and drives four sinks of 11/1 um (`MN_VBL_SINK*`) under the follower, which at rest sink the follower's current near the current density of the amplifier's load. Read after read, the amplifier lowers the sinks by the average charge that the bitlines draw, until `VBL` is back at `rsrc`. Every read draws charge, in either cell state, because the falling `EN` and wordline kick the bitline below `VBL` just as `MN_BL_HOLD` closes. `VCLAMP`, `rsrc` and `VBL` each have about 4.6 to 4.8 pF of `cap_cmim` to `VSS`, and `vbl_g` has 0.15 pF.

The start-up watches a copy of `Q1`'s collector current. `Q_DET` has its base on `Q1`'s node, and its collector current reaches a PMOS diode (`MP_DET_D`) through `MN_DET_CAS`, whose gate is `EN`. Four copies of that PMOS current are compared at `det` with the current of `MN_DET_REF` (0.5/60 um, gate on `EN`). While the copy is below it, `det` is low and `MP_START` (1/2 um, gate on `det`) lifts `amp_o`, which turns the drive and so the whole mirror on. `MN_DET_CAS` keeps the collector of `Q_DET` below `EN` less a threshold, because `dp` rests near `VDD` while the block is off and the edge of `EN` lifted it to 1.73 V in a first version.

While `EN` is low, `MP_PG_OFF` holds `pg` at `VDD`, `MN_AMP_OFF`, `MN_SHUNT_OFF` and `MN_VBL_OFF` hold `amp_o`, `sh_g` and `vbl_g` at `VSS`, `MP_DET_OFF` holds `det` high, and `MN_DET_REF` and `MN_DET_CAS` are off, so no path draws current. With `EN` low the supply current of the block and the eight reference fingers was 11.9 nA at `tt_27`, 231 nA at `ss_125` and 2.9 nA at `ff_m40`, all leakage (engine deck `bandgap_op` with `EN` at 0, as `test_block_draws_only_leakage_while_disabled` runs it, one run on the block with the `VBL` buffer).

## Engine rules

Each rule reports its prediction in `build/sizing/bandgap.json`. The figures below are from `python -m akaread size-bandgap` in the `make all` run of commit d1dbbc6, and the simulated figures from its sign-off, unless a row names another run.

| Rule | Prediction | Simulation |
|---|---|---|
| zero-TC `R2`/`R1` from the simulated base-emitter voltage of `Q1` and its difference to the `Q2` group, at the middle of the range | 6.54, 6.39 and 6.66 at `tt_27`, `ss_125` and `ff_m40`, 6.53 chosen, peak of `VREF` at 35 C (`tt_27`) | the ratio that levels `VREF` between -40 and 125 C, from the ends of the `tempco` bench at `tt_27`, is 6.76; `VREF` bends upward and peaks at an end of the range (-40 C) |
| `R2` for the branch current, `R3` for 0.5 V, trimmed three times on the block (core resistors by 1.081, `R3` by 1.063) | from the drawn lengths and the simulated Vbe curve, `VREF` 0.4963 V and `I_REF` 22.28 uA | 0.4986 V and 23.79 uA from the `tempco` bench at `tt_27` |
| input pair for a 3-sigma offset under 2.3 mV at the taps | 12 fingers, sigma 0.61 mV | 0.67 mV sigma over 40 samples of the first stage alone (`akaread.reference.engine.amplifier_monte_carlo`) |
| core loop time constant, first-stage gm times the open-loop slope of the taps over the `amp_o` capacitor | 0.178 us at `tt_27` | 0.215 us from the `settle` bench |
| spread over mismatch | `VREF` 1.98 %, sink current 2.22 % at one sigma | 2.94 % and 2.96 % over 40 samples at `tt_27` (`signoff sim signoff/readpath.toml tempco --samples 40`) |
| decoupling from eight slices' charge in one read (clamp gate charge for a 40 mV source step against 2 mV, bitline charge for a 40 mV return against 4 mV) | 4.80 pF on `VCLAMP`, 4.56 pF on `VBL` and on `rsrc`, steps of 2.00 mV on `VCLAMP` and 4.01 mV on `VBL` | at most 5.63 mV on `VCLAMP` and 7.14 mV on `VBL` in `clamp_block` at `tt_27` in the sign-off that preceded the commit of the `VBL` buffer, 2.81 and 1.78 times the prediction |
| `VBL` follower of the replica's shape at twice its width, sinks at the current density of the `VBL` amplifier's load | follower current twice the replica's, 43.6 uA at `tt_27` | 38.5, 34.3 and 44.4 uA at `tt_27`, `ss_125` and `ff_m40` in the engine's operating point of the same run, 0.88 to 0.89 times twice the replica's current at each corner, with `VBL` 0.4 to 0.7 mV above `rsrc` |
| start-up window, as a `Q1` current | zero state at about 0.002 uA, threshold 0.35, 0.22 and 0.51 uA, operating current 1.96, 2.34 and 1.69 uA at `tt_27`, `ss_125` and `ff_m40` | every power-up sample started |

The zero-state current is the largest `Q1` current, in an open-loop sweep of the forced `amp_o`, at which the taps differ by less than the amplifier's 3-sigma offset. Below it the amplifier can rest with its offset. The rule refuses a threshold outside the window at any corner (`bandgap.check_startup`). The worst corner is `ff_m40`, where the operating current is 3.3 times the threshold.

## Figures

The rows below are from the sign-off of the `make all` run that preceded the commit of the `VBL` buffer (`build/signoff/readpath/spec/`), on the block's schematic with the extracted slice where a bench holds slices. The column disturbance below comes from the `clamp_block` and `clamp_repeat` runs of the same sign-off.

| Bench | Figure | `tt_27` | `ss_125` | `ff_m40` |
|---|---|---|---|---|
| `tempco` | `VREF` at 27 C | 0.4986 V | 0.5010 V | 0.4971 V |
| `tempco` | `vref_dev_pct` (stretch row 2 %) | 0.077 % | 0.075 % | 0.245 % |
| `tempco` | current sunk from `VPREF` | 47.59 uA | 42.88 uA | 53.37 uA |
| `settle` | `settle_us` (stretch row 1 us) | 1.20 us | 1.77 us | 1.02 us |
| `settle` | time constant of the sink current | 0.208 us | 0.553 us | 0.126 us |
| `loop` | core loop phase margin (goal 55 degrees) | 74.5 | 87.6 | 58.4 |
| `loop` | core loop crossover, DC gain | 0.80 MHz, 32.7 dB | 0.36 MHz, 21.7 dB | 1.35 MHz, 34.7 dB |
| `loop` | replica source loop phase margin (goal 55 degrees) | 72.5 | 72.8 | 71.8 |
| `loop` | replica source loop crossover, DC gain | 0.81 MHz, 59.5 dB | 0.54 MHz, 56.5 dB | 1.16 MHz, 60.9 dB |
| `loop` | `VBL` loop phase margin (goal 55 degrees) | 65.2 | 66.0 | 65.1 |
| `loop` | `VBL` loop crossover, DC gain | 5.81 MHz, 29.8 dB | 4.06 MHz, 28.5 dB | 7.67 MHz, 30.5 dB |

The loops are broken at a point the block names (`akaread/reference/loop.py`): the core loop at the gates of `MN_DRIVE*`, the replica source loop at the gate of `MP_SHUNT_IN_A` and the `VBL` loop at the gate of `MP_VBL_IN_A`, where each line enters its amplifier. Middlebrook's double injection gives the loop gain there. A break at the shunt gates would read the replica source loop three to four times too fast, because the Miller capacitor from `sh_g` to `rsrc` bypasses it.

The block draws 97.7 uA at `tt_27` beyond the 47.6 uA that it sinks from `VPREF`, 87.6 uA at `ss_125` and 110.5 uA at `ff_m40` (supply less sink, from the engine's operating-point deck with the block alone, one run on the block with the `VBL` buffer). The `supply_ua` of the engine's operating points in `build/sizing/bandgap.json` is not the block's own, because that deck also holds an open-loop copy of the block (`bandgap_open`, `amp_o` forced to 0 V) whose start-up device conducts into the forcing source. It reads 12 to 20 uA higher.

The sink current follows the stand-in's 2 `I_REF` within +0.02 %, -0.62 % and +1.86 % at `tt_27`, `ss_125` and `ff_m40`. The stand-in sets `I_REF` as 0.2 V over an `rppd` of the cells' width, so this is how `I_REF` follows the cells over the resistor corners (typical, wcs at 125 C and bcs at -40 C).

## Column disturbance

`clamp_block` runs eight slices on the block's lines, all reading together, an LRS cell in the first cycle and an HRS cell in the second. Each line's excursion is taken against its level just before `EN` rises, and the time back is the last time within the cycle that the line is more than 1 mV away.

| Line | Read | `tt_27` | `ss_125` | `ff_m40` |
|---|---|---|---|---|
| `VPREF` | LRS | 101.6 mV, not back | 109.3 mV, not back | 92.5 mV, not back |
| `VPREF` | HRS | 98.1 mV, not back | 106.5 mV, not back | 89.4 mV, not back |
| `VCLAMP` | LRS | 5.63 mV, not back | 5.48 mV, not back | 5.82 mV, not back |
| `VCLAMP` | HRS | 2.70 mV, 4.17 ns | 2.47 mV, 4.17 ns | 2.96 mV, 4.15 ns |
| `VBL` | LRS | 7.14 mV, not back | 6.29 mV, not back | 8.32 mV, not back |
| `VBL` | HRS | 6.56 mV, 3.92 ns | 6.01 mV, 4.00 ns | 6.98 mV, not back |

"Not back" means the line was still more than 1 mV away at the end of the 5 ns cycle. The `VPREF` swing is the slices' own (their gate lines are tied to `VPREF` between reads), and the stand-in shows it too. `VCLAMP` falls when the eight clamps' sources, which float up between reads, fall onto their bitlines as `EN` rises. The bitline levels were 0.1622 to 0.2209 V at `tt_27`, 0.1603 to 0.2264 V at `ss_125` and 0.1652 to 0.2193 V at `ff_m40`, so the LRS level at `ss_125` is 0.25 mV above the 0.16 V limit. With pytest's schematic slices at `tt_27` they sit 1.8 to 2.8 % below the stand-in's, because `VCLAMP` sags while eight slices read. The binding clamp row keeps the stand-in until the block is laid out, and `clamp_block` is printed as a stretch row.

`clamp_repeat` runs the same eight slices reading their LRS cells in 24 consecutive cycles. Each bitline draws about 6 fC from `VBL` in every read, as `EN` falls and `MN_BL_HOLD` closes on a bitline below 0.2 V while the wordline falls (6.3 fC net at `tt_27` in a one-off probe of one schematic slice's `VBL` pin in the fourth read, 7.4 fC drawn as `EN` falls and 1.1 fC returned as it rises). The follower gives that charge at once, and the `VBL` loop then takes the average from the sinks.

| Figure | `tt_27` | `ss_125` | `ff_m40` |
|---|---|---|---|
| least bitline level, read 1 and read 24 | 0.1622, 0.1639 V | 0.1603, 0.1616 V | 0.1652, 0.1671 V |
| `VCLAMP` before read 24 less before read 1 | +0.60 mV | +0.34 mV | +0.79 mV |
| `VBL` before read 1, lowest before a read, before read 24 | 0.2000, 0.1846, 0.1938 V | 0.2013, 0.1840, 0.1942 V | 0.1995, 0.1852, 0.1934 V |

`VBL` is read 1.36 ns after the previous read's charge left it, so read 24 shows the part of that dip that the follower has not yet made up, not a walk. The lowest level comes at the third to fifth read, before the `VBL` loop has moved the sinks by the average charge, and the level rises again from there. The least bitline level rises by 1.3 to 1.9 mV over the 24 reads.

The `neighbours` bench (pytest, `tests/test_neighbours.py`) also runs on the block now: eight schematic slices on one `VPREF` line and a 1 ohm per slice rail, a cell 2 uA below and then 2 uA above `I_REF` beside seven neighbours in the other state. Slice 0 read its own cell correctly at `tt_27`, `ss_125` and `ff_m40` in the `make test` run of commit d1dbbc6.

## Power-up

`python -m akaread powerup` (`make powerup`) ramps `VDD` and `EN` together from 0 to 1.2 V in 1 us with eight idle slices on the lines, over 40 mismatch samples (seeds 1 to 40, every mismatch section of the kit), and counts a sample as started when `VREF`, `VCLAMP` and the sink current stay within 2 % of their 6 us values from 5 us on and the sink current is above half of the nominal run's. In one run of `make powerup` at commit d1dbbc6, with Gear integration, 40 of 40 samples started at `ff_m40` and 40 of 40 at `ss_m40`. `VREF` had a sigma of 11.9 mV at both (0.4765 to 0.5381 V at `ff_m40`). The highest collector-emitter voltage of any `npn13G2` was 1.014 V. With trapezoidal integration one `ss_m40` sample (seed 18) stopped at 1.59 us on a timestep failure in `Q_DET`. The same sample started with Gear integration, which the bench now uses.

The highest collector-emitter voltage in the sign-off benches is 0.770 V in `tempco` and 1.25 V in `settle`, where the 50 ps edge of `EN` lifts the collector of `Q_DET` through the cascode.

## Open items

- The block is not laid out. DRC, LVS and extraction of it come next.
- The settling row (1 us) is missed at every corner. The sink current's time constant at `ss_125` (0.55 us) alone needs about 2.5 us for 1 %.
- The spreads of `VREF` and of the sink current (3.0 % and 2.8 % at one sigma) exceed our own 2.5 % target, and the engine predicts them 1.25 to 1.5 times low.
- The decoupling rule predicts a 2.0 mV step of `VCLAMP` when eight slices start a read, and `clamp_block` measures 5.5 to 5.8 mV, because the rule takes a 40 mV step of the clamps' sources.
- The `loop` bench finds its break points by device name, which extraction renumbers.
