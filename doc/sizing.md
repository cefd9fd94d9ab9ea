# Sizing engine

`python -m akaread size` sizes `csa_slice` from our design targets in `specs/readpath.toml`, the gm/ID tables and the Pelgrom fit, and writes every device, the column, the read timing and its predictions to `build/sizing/csa_slice.json`. The netlist, the benches and the layout are rendered from that file, and `make` runs the engine before rendering. Every size comes from a rule in `akaread/slice/`, so that changing one line of a rule moves the netlist and the layout together. The run that wrote the figures below took 19.3 s on one core.

The targets sit inside the locked limits, to leave room for extraction and for the sampling error of a 40-run Monte Carlo. A target that the present architecture cannot reach is listed under `[open]` with its reason. The engine then keeps its best figure, prints the row as missed, and the row stays in `signoff/pending`. Without that entry it refuses the specification and names the row and the best figure it found. A target past its locked limit, an unknown target, a garbled file or a missing key is refused as well.

## Rules

| Quantity | Rule | Chosen |
|---|---|---|
| Mirror unit | W/L = 2/0.5 um, one finger | |
| `MP_CELL` | 4 units | 8/0.5 |
| Copies (k) | half of `MP_CELL`, never below 1/2, because no preamplifier divides the latch offset | 4/0.5 each |
| Reference finger per slice | 1, 2 or 4 units, so 1/4, 1/2 or all of `I_REF` | 1 unit (1/4) |
| Read switch | 1 um of PMOS per unit behind it (`MP_CELL` and both copies share its drain), L = 0.13 um, fingers up to 2 um | 8/0.13 |
| Finger's switch, drain switches | 1 um of PMOS per unit of their leg, L = 0.13 um, and L = 0.19 um for `MP_DRAIN_Y` (see Offset) | 1/0.13; 2/0.13 and 2/0.19 |
| Dummies | one unit at each end of the mirror group, every terminal on `VDD` | 2 × 2/0.5 |
| `MN_CLAMP` | 5, 10 or 20 um at L = 0.25 um, fingers of 1 um (see Clamp) | 10 um |
| Latch | both pairs 1, 2, 3 or 4 um, the NMOS pair at L = 0.5 um and the PMOS pair at L = 0.25 um (see Offset), tails twice as wide | 2 um |
| Integration | 0.25 to 0.5 ns | 0.4 ns |
| Settle (`EN` to `PRE` falling) | the slower gate line settles to 0.5 uA at `ss_125` | 2.75 ns |
| Resolve (`SAE` to the end of the read) | the LRS sensing delay at `ss_125` with the wiring allowance | 0.61 ns |

For every share, latch width and integration the engine predicts area, offset, delay and energy. It drops every candidate above the 197 um2 area target (the estimate that stands for a signed-off outline under the 200 um2 row, with the mirror group drawn as the plan arranges it), and every one that lifts `X` or `Y` above 0.45 V before `SAE` at `ff_m40`, because the first buffers must stay low until the latch decides. That level is the estimate's at `ff_m40` with the wiring allowance of the Delay section added to its node capacitances (`akaread.slice.latch.peak_at_sae`), since the drawn slice always carries its wiring. It then narrows the rest by offset, area and delay in turn, each to its target where some candidate meets it and else to within 10% of the best one inside the limit. Energy decides last. Of the 48 candidates, only the one-unit finger with a 1 or 2 um latch fits the area. The 0.4 and 0.5 ns integrations of both latches meet the 0.9 uA offset target, the 2 um latch alone comes within 10% of the best delay, and energy takes 0.4 ns over 0.5 ns.

## Design point

The cells stay at the baseline 40 and 12 uA at `tt_27` with 0.2 V across the cell. `I_REF` is centred on the window that the two cells give at their clamped bitline levels, because the clamp holds an LRS cell below 0.2 V and an HRS cell above it. A DC operating point of each cell at its clamped level gives 34.15 and 13.34 uA, so `I_REF` is 23.74 uA, trimmed into the reference stand-in's `rppd` (16.31 um). A first engine run centred `I_REF` at 0.2 V (26.0 uA), and the `neighbours` bench then read a cell 2 uA above it as HRS at `ss_125`.

## Clamp

The bitline error of the follower clamp is the largest distance of either state from 0.2 V over the three corners, plus 3 sigma of replica and clamp mismatch, plus the offset of the replica loop. The engine takes the levels from a DC operating point of the full stack (read switch, `MP_CELL`, clamp, bitline switch, access device and `rppd`) against a diode replica at 0.2 V (`templates/sizing/clamp_op.sp.j2`). The drain of each clamp sits where `MP_CELL` puts it, so the drain-voltage difference to the replica is part of the levels. The benches' replica is a diode fed by a copied current and has no amplifier, so its loop offset is zero until the reference block supplies `VCLAMP`.

Where the error passes the 32 mV target, the engine tries the next pair toward a smaller LRS to HRS ratio, then needs a regulated clamp. `python -m akaread size` found:

| Pair (uA) | 5 um | 10 um | 20 um |
|---|---|---|---|
| 40/12 | 52.6 mV | 43.0 mV | 35.5 mV |
| 44/16 | 50.7 mV | 41.7 mV | 34.5 mV |
| 48/20 | 49.6 mV | 41.0 mV | 34.2 mV |

The worst point is the LRS read at `ss_125` in every case. The 20 um follower alone makes the slice 200.8 um2, over the area row. No follower meets the target, and the regulated clamp is not designed yet, so the row is open. The engine keeps the baseline pair, because the others raise every current and the offset with it, and the 10 um follower, which holds the bitline between 0.1675 and 0.2272 V at every corner before mismatch. The `clamp` bench of the sign-off finds the extracted LRS bitline as low as 0.1634 V at `ss_125`, as `SAE` pulls it down while the latch regenerates, so with 3 sigma of mismatch it can reach 0.153 V, under the row's 0.16 V.

We tried a five-transistor regulated clamp once, on the schematic: a PMOS pair comparing `BL` with `VBL`, an NMOS mirror load, a tail biased from `VPREF` and switched by `EN`, and the clamp gate tied to `VCLAMP` between reads. With a 1/0.5 um load it held both bitlines near 0.18 V, 9 mV apart, because the load's drain voltages differ by about 0.2 V. Longer loads moved the bitlines to 0.20 to 0.34 V within the read and the offset by 2 to 9 uA. The clamp needs a loop designed for the read's 2.75 ns, and it will have its own review.

## Offset

The input-referred offset sigma is the sum, as independent terms, of the cell pair (`MP_CELL` against `MP_CELL_COPY`), the reference pair (the column's eight fingers, which average as one diode, against `MP_REF_COPY`) and the latch. Each pair's current error is (gm/ID)·sigma(dVT) and the beta term from the kit's Pelgrom fit, at the real gate areas. The latch's voltage offset is referred to the input through k·t/C, with t the integration plus the time until the latch commits (the `SAE` inverter and two regeneration time constants) and C the differential load of `X` with the wiring allowance.

| Part | Sigma |
|---|---|
| Cell pair | 0.45 uA |
| Reference pair | 0.41 uA |
| Latch (5.0 mV through 7.9 mV/uA) | 0.64 uA |
| Total | 0.88 uA |

The systematic mean is budgeted apart, as the settle error left when `PRE` falls (0.5 uA) plus the rail term. `VPREF` follows the average of the eight slices' local supplies, so with every slice reading LRS at 1 ohm per slice pitch, the slice nearest the supply feed sits 1.37 mV above that average and the farthest 0.82 mV below it. At 0.25 uA/mV this moves their trips by -0.34 and +0.20 uA, against -0.34 and +0.18 uA that a one-off simulation of the hand-sized column gave. The mean can therefore reach 0.84 uA, over our 0.5 uA target.

Most of the spread is the latch's. With the kit's mismatch left on one group of devices at a time (the model's instance switch `mm_ok` set to 0 on the others), 40 samples of the extracted slice at `tt_27`, with a 0.25 ns integration and both latch pairs at 0.25 um, gave 0.62 uA for the mirror devices, 0.85 uA for the latch pairs (0.65 uA for the NMOS pair alone and 0.40 uA for the PMOS pair), 0.10 uA for the other devices of the slice and 0.03 uA for the bench's own devices. At `ff_m40` the mirror devices gave 0.78 uA and the latch pairs 0.99 uA. The NMOS pair's A_vt is 1.8 times the PMOS pair's, so it is drawn at L = 0.5 um, and the NMOS row had room for it beside the tail without a wider outline. The 0.4 ns integration, which the peak rule admits once the wiring is counted, lets the copies charge `X` and `Y` for longer before the latch's offset counts. On one set of 40 draws at `ff_m40` the sigma fell from 1.36 uA to 1.22 uA with either change alone and to 1.09 uA with both; on 80 draws at `tt_27` the integration alone took it from 0.89 to 0.80 uA. These were our own runs outside CI, on slices drawn and extracted with each change and with their devices put in one order, so that each seed drew the same mismatch in every variant.

The layout adds a systematic term that neither budget holds. The copy drains' tracks face `X` and `Y` from either side, `xdrn` next to the channel's top row and `ydrn` in the top row with no track above it, so `xdrn` carries about 4 fF more wiring (15.96 against 12.18 fF with equal drain switches, 16.16 against 12.07 fF now), and with equal drain switches the extracted trip (resistive cells, `akaread.slice.trip`) lay 0.40, 0.34 and 0.45 uA above `I_REF` at `tt_27`, `ss_125` and `ff_m40`. On that bench 1 fF added to `ydrn` moved the trip by -0.23 uA at `tt_27` and -0.26 uA at `ff_m40`, and 1 fF added to `Y` by -1.5 and -1.7 uA, since `Y` also loads the latch while it regenerates. 12 fF added to `VPREF` moved it by -0.26 uA at `tt_27` and 12 fF added to `gcell` by +0.14 uA, so the unequal gate lines are the smaller term, and they are not balanced. `MP_DRAIN_Y` is therefore drawn longer than `MP_DRAIN_X` (0.13 um), so that its gate loads `Y` and `ydrn` more. With the 0.4 ns integration and the longer NMOS pair, lengths of 0.19 and 0.21 um put the extracted trip at -0.20 and -0.29 uA at `tt_27`, -0.19 and -0.27 uA at `ss_125` and -0.23 and -0.33 uA at `ff_m40`. The offset bench's mean lay 0.1 to 0.3 uA above the trip at `tt_27` and `ff_m40` and about 0.5 uA above it at `ss_125` in these runs, so 0.19 um puts the mean near zero at `ff_m40`, where the spread is widest. These are one run each of the trip bench on layouts drawn and extracted with each length (`signoff extract`).

The sign-off runs the offset bench on the extracted slice over 40 mismatch samples at `tt_27`. In the `make all` run that preceded the commit of the balanced copy drains and the 0.4 ns integration they gave a mean of -0.03 uA and a sigma of 0.93 uA, and `tests/test_montecarlo.py` holds the prediction of 0.88 uA against them. The prediction meets our 0.9 uA target and the samples come close to it; both stay inside the row's 1.33 uA. The sense amplifier slice note (Benches) gives the 80 samples of `offset_fresh` and our runs at the extreme corners.

## Settle

`PRE` falls once the copied difference has settled to 0.5 uA at `ss_125`. The slower of the two gate lines sets the time. `gcell` is held by `MP_CELL` and `VPREF` by its share of the reference diode, and each time constant is the gate capacitance on the line, with its extracted wiring (9.1 fF on `VPREF`, 14.8 fF on `gcell`), over the gm of its diode. The settle is the bitline's recovery from the wordline edge plus that time constant times the log of the start error over 0.5 uA. Two figures are fitted to a sweep of `PRE` at `ss_125`, run once on the slice as it was sized before the fit and before `I_REF` was centred. The error decayed with a time constant of 0.58 ns against 0.71 ns from the model, and it started near 1.6 copy currents, because the copies' switches kick the gate lines as they close.

| `PRE` after `EN` | 2.06 ns | 2.40 ns | 2.70 ns | 3.00 ns | 3.40 ns |
|---|---|---|---|---|---|
| Offset at `ss_125`, schematic | +0.38 uA | +0.11 uA | 0.00 uA | -0.06 uA | -0.08 uA |
| Offset at `ss_125`, extracted | +1.35 uA | +0.71 uA | +0.38 uA | +0.19 uA | +0.04 uA |

With the fit the engine sets 2.75 ns, and the nominal offset bench gives +0.04 uA at `ss_125` on the schematic and +0.48 uA on the extracted netlist.

## Delay

The LRS delay at `ss_125` is estimated with the extracted wiring of `X` (13.8 fF to other nets, 7.4 fF to `Y`) as in the sense amplifier slice note (Delay). The engine predicts 0.605 ns, and the extracted slice gives 0.608 ns for the LRS read in the sign-off of the `make all` run that preceded the commit of the balanced copy drains and the 0.4 ns integration. The regeneration time constant is 185 ps, against a 60 ps target, and the NMOS pair at 0.5 um regenerates more slowly than it did at 0.25 um (164 ps). A wider latch regenerates faster, but at 3 um the slice is estimated at 206 um2, so the target is missed while the delay row holds with a wide margin. The resolve time is the same estimate, so the read ends at `SAE` plus 0.61 ns.

## Energy

The energy of one read is the supply charge of four parts. The cell carries its current at its clamped level through the settle, integration and resolve windows, and both copies carry k times the cell and reference currents over the same windows. The slice's reference finger conducts for the whole 5 ns cycle, and the switched nodes (the rising latch node, the buffers, `saeb` and `enb`) are charged once, with 30% added for crowbar current. At `ff_m40` the engine predicts:

| State | Cell | Copies | Finger | Switching | Total |
|---|---|---|---|---|---|
| LRS | 0.175 pJ | 0.147 pJ | 0.040 pJ | 0.130 pJ | 0.492 pJ |
| HRS | 0.067 pJ | 0.093 pJ | 0.040 pJ | 0.130 pJ | 0.330 pJ |

The `energy` bench integrates the slice supply over one cycle from the rise of `EN`. In the run that closed the sizing engine, before the mirror group, it gave the first two columns, in pJ for LRS and HRS. The third column is the sign-off of the `make all` run that preceded the commit of the mirror group, in which the copies share the read switch, and the last that of the run that preceded the commit of the 0.4 ns integration and the 0.5 um NMOS latch pair. The schematic was not run again with the group.

| Corner | Schematic | Extracted | Extracted, mirror group | Extracted, 0.4 ns integration |
|---|---|---|---|---|
| `tt_27` | 0.401, 0.282 | 0.471, 0.349 | 0.473, 0.361 | 0.491, 0.377 |
| `ss_125` | 0.367, 0.266 | 0.441, 0.334 | 0.441, 0.346 | 0.459, 0.361 |
| `ff_m40` | 0.439, 0.305 | 0.508, 0.370 | 0.514, 0.381 | 0.534, 0.399 |

The energy row is 0.3 pJ and our target 0.24 pJ. The read window is 3.75 ns, and at `ff_m40` the LRS cell and its copies alone draw about 72 uA through it, which is 0.32 pJ before anything switches. Because the window is set by the settle of `VPREF`, the energy can only come down with a faster gate line, a shorter window that leaves a larger settle error, or smaller currents. `doc/energy_attempts.py` rebuilds three variants of the engine's slice, runs them on the schematic and writes the results, with the sensing delay, to `doc/energy_attempts.md`:

| Variant | Energy at `ff_m40` (pJ) | Offset at `tt_27`, `ss_125`, `ff_m40` | Offset sigma, engine's budget |
|---|---|---|---|
| The engine's slice | 0.445, 0.304 | -0.16, -0.19, -0.19 uA | 0.88 uA |
| `PRE` 2.06 ns after `EN` | 0.386, 0.273 | -0.23, -0.16, -0.24 uA | 0.88 uA |
| Cells at 34 and 6 uA, `I_REF` centred again | 0.376, 0.238 | -0.08, -0.04, -0.09 uA | 0.82 uA |
| k = 1/4 | 0.389, 0.264 | +0.64, +0.57, +0.62 uA | 1.51 uA |

Extraction adds about 0.09 pJ (0.445 pJ on the schematic against 0.534 pJ extracted for the engine's slice), so none of them reaches 0.3 pJ on the extracted slice, and k = 1/4 breaks the offset row (the engine's 3 sigma of 4.5 uA against 4 uA). Before the engine, one-off variants of the hand-sized slice (finger shares of 1/8 to 1, cascoded and plain drain switches, settles of 0.8 to 2.0 ns, lower cell pairs) reached 0.23 pJ on the schematic only with offsets of several uA at `ss_125`. The lowest that kept the nominal offset within 1 uA at all three corners took 0.28 pJ, about 0.35 pJ once extraction is added. The row stays open at 0.534 pJ with the plan's architecture and the mirror group. It needs a reference line that settles several times faster, or copies that are not switched at every read, and either changes the slice's topology.

## Mirroring window and headroom

The engine reports the mirroring window of the phase-transition sense amplifier paper (section V), the gate-voltage separation that `I_LRS` and `I_HRS` make at a diode of the chosen size, for both polarities. The source line of the array is grounded, so the cell current must be sourced into the bitline and only the PMOS input can be used. The engine picks PMOS and says so.

| Corner | PMOS window | NMOS window | Headroom |
|---|---|---|---|
| `tt_27` | 122 mV | 77 mV | 296 mV |
| `ss_125` | 140 mV | 98 mV | 268 mV |
| `ff_m40` | 111 mV | 66 mV | 341 mV |
| `ss_m40` (crossing) | | | 264 mV |

The headroom is what the stack of read switch, `MP_CELL` at the LRS current, clamp saturation, bitline switch and bitline leaves of the supply, and it must be at least 50 mV.

The engine takes the mirror group from the slice's placement plan (`specs/layout/csa_slice.toml`), the members and dummies that the layout draws, and counts its units from its own sizes. With 4 + 2 + 1 + 2 units and two dummies only `MP_REF` has an odd count, so the group can be centred in one row, and the area estimate counts the diffusions of the plan's arrangement. Units that share `msrc` (`MP_CELL` and both copies) share a diffusion where they stand side by side.

## Predictions against simulation

`tests/test_sizing.py` holds each prediction against a fresh simulation on every run, within a ratio of 1.5, which a factor of 2 breaks.

| Prediction | Engine | Simulation | Test |
|---|---|---|---|
| gm, VDSAT of `MP_CELL` at `I_REF` | from the table | DC operating point | `test_gm_and_vdsat_against_the_operating_point` |
| gm, VDSAT of `MN_CLAMP` at `I_LRS` | from the table | DC operating point | same |
| Bitline of both states at `tt_27` | 0.1703, 0.2224 V | trip bench at `SAE` | `test_bitline_of_both_states_against_the_trip_bench` |
| Clamp levels at `ss_125` | stack operating point | follower model of the table | `test_clamp_levels_against_the_follower_model` |
| LRS delay at `ss_125` with the wiring | 0.605 ns | schematic with the allowance as capacitors | `test_delay_with_the_wiring_allowance_against_the_schematic_with_that_wiring` |
| `X` when `SAE` rises at `ff_m40` with the wiring | 0.247 V | schematic with the allowance as capacitors, 0.292 V | `test_peak_at_sae_against_the_schematic_with_that_wiring` |
| Energy at `tt_27` and `ff_m40` | 0.445 and 0.492 pJ (LRS) | `energy` bench | `test_energy_against_a_supply_integration` |

The offset sigma (0.88 uA) is held against the 40 samples of the last sign-off run, read from its run folders (`test_offset_prediction_against_the_signoff_monte_carlo`, 0.93 uA in the run above).
