# Sense amplifier slice

`csa_slice` is the current-mirror current sense amplifier of one bitline. The cell current is taken by a diode-connected PMOS (`MP_CELL`), the reference current by a per-slice finger of the shared reference diode (`MP_REF`), and both are copied at half size into the two sides of an integrating differential stage. A cross-coupled latch strobed by `SAE` regenerates the difference, and two matched buffers drive `OUT` and `OUTB`. The sizes are a first hand calculation in `specs/csa_slice.hand.toml`. The sizing engine will replace them.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `BL` | inout | bitline, held near 0.2 V by the clamp during a read and at `VBL` between reads |
| `VBL` | input | 0.2 V line from the reference block, the bitline level between reads |
| `VPREF` | inout | gate line of the reference diode, one finger in every slice |
| `VCLAMP` | input | clamp gate bias, static |
| `EN` | input | read enable |
| `PRE` | input | equalise and reset of the differential stage, outputs low |
| `SAE` | input | sense enable, latch strobe |
| `OUT` | output | rises for a cell in its low-resistance state |
| `OUTB` | output | rises for a cell in its high-resistance state |
| `VDD`, `VSS` | supply | 1.2 V, 0 V |

## Operation

While `EN` is low, the source switch of `MP_CELL` (`MP_READ`, the read switch) is open and a transmission gate (`MP_TIE`, `MN_TIE`) ties the cell-side gate line (`gcell`) to `VPREF`. `MP_CELL` carries no current in this state, so the tie costs the reference nothing. `MN_BL_HOLD` holds the bitline at `VBL`, and `MN_BL_SW` disconnects the clamp's source from the bitline so that the clamp cannot draw current from the tie. `PRE` is high and holds the two integrating nodes `X` and `Y` at `VSS`, so both outputs are low.

A read starts when `WL` and `EN` rise together. The read switch and the clamp's source switch close, the tie and the bitline hold open, and the cell current flows from `VDD` through `MP_READ`, `MP_CELL`, the clamp `MN_CLAMP` and `MN_BL_SW` into the bitline. Because `gcell` starts from the reference level, only the difference between cell and reference current has to settle. The copy `MP_CELL_COPY` feeds `X` and `MP_REF_COPY` feeds `Y`, each through its own `EN`-gated source switch. When `PRE` falls, the two copied currents charge the matched nodes `X` and `Y`, and their difference integrates into a voltage difference. `SAE` then turns on both tails of the latch, which regenerates. `X` rises for an LRS cell and `Y` for an HRS cell, and exactly one output rises on every read. `EN` falls 0.7 ns after `SAE`, which is after the output has crossed at `ss_125`.

The wordline edge couples about 0.1 V onto the bitline through the selected access device, so at the start of a read the cell must first pull the bitline back down to the clamp level. Meanwhile `gcell` drifts up by about 0.12 V because `MP_CELL` has no load. It then settles with a time constant of about 0.23 ns at `tt_27`. `PRE` therefore falls 1.6 ns after `EN`. A one-off run of a modified copy of the delay deck put a compliance-limited current source in place of the first cell's `rppd` and stepped the current in 1 uA steps. With 1.0 ns the trip sat 3.5 uA above `I_REF` at `tt_27` and more than 4.8 uA above at `ss_125`. With 1.6 ns it lies between 26 and 27 uA at `tt_27` (`I_REF` 26.0 uA) and near 24 uA at `ss_125` (`I_REF` 23.2 uA). The offset bench will measure this properly.

Every mirror leg has a PMOS switch in its source, sized in proportion to its mirror device, so the four legs see the same drop. `MP_REF` has one as well, with its gate tied to `VSS`. We moved the read switch to the source of `MP_CELL` after an NMOS switch inside the diode loop failed (see the design review table, finding N1). The bitline hold and the clamp's source switch answer finding F2 of the review of the changed design.

## Bench column

The delay bench reads an `sg13_lv_nmos` access device (W = 4 um, L = 0.13 um) in series with an `rppd` of width 0.5 um. The lengths in `specs/column.toml` were set from the sheet resistance, trimmed once and checked with a DC operating point at `tt_27` with 0.2 V across the cell.

| Cell | rppd length (um) | Current at 0.2 V |
|---|---|---|
| LRS | 9.13 | 40.0 uA |
| HRS | 32.1 | 12.0 uA |
| Reference stand-in | 14.87 | 26.0 uA |
| Clamp replica stand-in | 17.7 | 21.9 uA |

The access device drops 224 ohm at 40 uA, which is 4.5% of the LRS cell resistance. The column carries eight cells (cell 0 LRS, cell 1 HRS, the rest alternating and unselected) and 20 fF of wire. Until the reference block exists, the bench makes `I_REF` and the replica current from an `rppd` at 0.2 V through a current-controlled source, so both follow the resistor corner as the bandgap's outputs will. `VCLAMP` comes from a diode-connected replica of `MN_CLAMP` with its source held at 0.2 V. That 0.2 V source also serves as `VBL`.

## Neighbours

The `neighbours` bench puts eight slices on one `VPREF` line, with eight reference fingers fed by eight times the stand-in current. Slice 0 first reads a cell 4.5 uA below `I_REF` beside seven HRS cells, then a cell 4.5 uA above `I_REF` beside seven LRS cells (both at 0.2 V). `tests/test_neighbours.py` runs it at all three corners and requires slice 0 to follow its own cell both times. `VPREF` moves by 1.2 mV between the two neighbour patterns at `ss_125`.

## Hand sizes

- `MP_CELL` and `MP_REF`: W/L = 8/0.5 in four fingers. The kit notes give 0.607 V of source-gate voltage at 40 uA (`tt_27`) and 0.659 V at the slow and cold crossing, which leaves about 0.34 V for the clamp and the read switch above 0.2 V of bitline.
- Copies at half size (k = 1/2), so the differential stage integrates 7 uA of difference at the nominal currents.
- `MN_CLAMP`: W/L = 10/0.25 in 12 fingers of 0.83 um, which is how the layout draws it (the NMOS row takes fingers of at most 1 um). The clamp replica of the bench takes the same sizes, so replica and clamp keep one finger width after extraction.
- Latch: W/L = 2/0.25 for both pairs, tails of 4/0.13. The integration window is 0.25 ns.
- Buffers: 1/1 um (NMOS/PMOS widths) then 1/2 um, into 5 fF.

## Delay

`python -m akaread sim delay --corner CORNER` on the schematic gives these sensing delays (50% of `SAE` to 50% of the output). The bitline at `SAE` comes from the trip bench with the column's LRS and HRS cells.

| Corner | LRS (OUT) | HRS (OUTB) | Bitline, LRS and HRS |
|---|---|---|---|
| `tt_27` | 0.235 ns | 0.228 ns | 0.171, 0.223 V |
| `ss_125` | 0.300 ns | 0.281 ns | 0.168, 0.228 V |
| `ff_m40` | 0.181 ns | 0.182 ns | 0.174, 0.221 V |

After Magic's RC extraction, `signoff run signoff/readpath.toml` on the layout of 187.45 um2 gives (`build/signoff/readpath/spec/values.csv` of the run that closed the repair of the extracted trip):

| Corner | LRS (OUT) | HRS (OUTB) |
|---|---|---|
| `tt_27` | 0.474 ns | 0.449 ns |
| `ss_125` | 0.605 ns | 0.559 ns |
| `ff_m40` | 0.364 ns | 0.352 ns |

The first layout gave 0.331/0.370, 0.422/0.457 and 0.255/0.293 ns. The rerouting that balanced the loads of `X` and `Y` (see Layout) raised their wiring from 12.8 and 13.1 fF to 21.2 fF each, 7.4 fF of it between `X` and `Y`, which counts twice against the latch's differential swing. This is why the extracted slice is now slower, and why reads near the trip take longer to resolve (see Trip and bitline after extraction).

### Crossings

`specs/crossings.toml` lists the crossings of the specification's ranges that the locked corners leave out: slow and cold, fast and hot, each process corner against the other passive corner, and sf and fs at 27 C. The supply is fixed at 1.2 V, so it does not cross. `python -m akaread sim delay --corner NAME` on the schematic gives:

| Crossing | LRS delay | HRS delay | Bitline, LRS and HRS | Neighbours bench |
|---|---|---|---|---|
| `ss_m40` | 0.298 ns | 0.280 ns | 0.170, 0.214 V | reads both cells |
| `ff_125` | 0.187 ns | 0.189 ns | 0.176, 0.238 V | reads both cells |
| `ss_125_bcs` | 0.280 ns | 0.263 ns | 0.166, 0.227 V | reads both cells |
| `ff_m40_wcs` | 0.194 ns | 0.193 ns | 0.177, 0.222 V | reads both cells |
| `sf_27` | 0.235 ns | 0.227 ns | 0.172, 0.223 V | reads both cells |
| `fs_27` | 0.231 ns | 0.227 ns | 0.172, 0.223 V | reads both cells |

The bitline comes within 2 mV of the clamp's upper limit at `ff_125` and within 6 mV of the lower limit at `ss_125_bcs`, which the clamp bench must watch.

### Hand estimate

`akaread.estimate` builds the LRS delay from four terms, with gm, drive currents and capacitances read from a DC operating point of each device alone (`templates/benches/latch_op.sp.j2`):

1. The `SAE` inverter must pull `saeb` all the way down before the PMOS tail conducts: half the 50 ps `SAE` edge plus 2.2 RC of the inverter, with R = 0.75 VDD / I_dsat.
2. Small-signal regeneration from the integrated difference to VDD/4, with tau = C_X / (gm_n + gm_p). The latch gm is taken at the common mode that the integration reaches.
3. Slew of `X` to 3/4 VDD by the latch PMOS at full drive, where the first buffer has switched.
4. The last buffer into 5 fF, 0.69 RC.

Note that PSP reports `cgg` without the overlaps, so the gate capacitance is `cgg + cgsol + cgdol` (an AC check of a 2/0.25 um NMOS gave 4.9 fF, against 2.5 fF of `cgg` alone). The overlaps of the cross-coupled pair count twice against a differential swing and not at all in common mode.

At `tt_27` the estimate gives C_X = 24 fF, tau = 72 ps and 0.238 ns in all, against 0.234 ns simulated on the schematic. `tests/test_delay.py` holds the two within a factor of 1.4 on every run, which a factor of 2 in either direction breaks. After extraction the LRS delay at `tt_27` is 0.474 ns, twice the estimate, which leaves out the wiring (21.2 fF on `X`, 7.4 fF of it to `Y`).

## Layout

`akaread.layout` reads the rendered netlist and writes a Magic Tcl script that draws every device with the kit's generators, one cell per device, in a PMOS row above an NMOS row. A closed ptap ring runs around the whole slice and a closed ntap ring around the n-well of the PMOS row, tied to `VSS` and `VDD`. Neighbours in a row that share an end net and a finger width are drawn on one diffusion. The `Y` half of the differential stage, latch and buffers is the mirror image of the `X` half, and so is the reference side of the mirror row (`MP_REF_COPY`, `MP_REF`, `MP_REF_SW`, `MP_REF_COPY_SW`) of its cell side. Every net runs on a Metal3 track above the rows, with tracks sharing a row where their spans allow. Columns leave the PMOS row in Metal2 and the NMOS row in Metal4 above a via stack.

- The slice measures 187.45 um2 (bounding box, from `signoff`), against 200 um2.
- Each gate stays 330 nm from its ring, because Magic trims or grows pSD by 30 nm at a ring and the rules need 300 nm of pSD around a gate.
- The ptap ring's implant reaches 30 nm beyond the bounding box, so slices placed side by side must overlap by 30 nm for their ring sides to merge.
- `tests/faults/latch_outputs_shorted.patch` makes the generator draw a Metal3 bar from the `X` track to the `Y` track. It is a `[[fault]]` of the sign-off configuration, and LVS catches it on every run.

### X and Y

The latch decides on a few tens of millivolts between `X` and `Y`, so every net that moves during a read must load `X` and `Y` alike, and each must see its own twin of every other net. The first layout had equal totals (12.8 and 13.1 fF) but `SAE`, `saeb` and `PRE` coupled several times more onto `X` than onto `Y`, and its extracted trip lay 5 uA below `I_REF` (design review, E1). The generator now places and routes the two nets as follows.

- `X` and `Y` take adjacent track rows on one common span, clear above the Metal1 of the PMOS row, so that both see the same device strips below them.
- The copy sources (`xsrc`, `ysrc`) take the row below `X` and the row above `Y`, lengthened over the whole span. They hold still from the start of a read to its end, and they shield `X` and `Y` from every track further out. Every other twin pair goes below, in the lowest free rows, and every other net at least two rows away.
- Every column of a switching net near the centre runs through both the `X` and the `Y` track, and a twin's column runs on to its twin's track, so that a wire which crosses one centre net crosses the other too. The columns of `X` and `Y` themselves run through both facing rows. Twin pairs with columns away from the centre keep them all below it.
- The centre tracks run 0.6 um past the outermost buffer column on each side, so that the buffer wires of both latch halves cross them alike.
- Two twins whose gate wires would leave one from a supply strip and the other through a neighbour's gate bar both leave from a supply strip (the `PRE` wires of `MN_RST_X` and `MN_RST_Y`), and a tail between two twins takes its gate wire from both middle supply strips (`MN_TAIL`). The tail weighs 100 times as much as any other device when the NMOS row is aligned to the PMOS row, so that the two latch halves mirror about close axes (0.36 um apart with `MN_TAIL` at 4 um).
- The gate of the always-on reference switch (`MP_REF_SW`, on `VSS`) is tied straight up to the top side of the ptap ring, because every NMOS `VSS` strip now carries a gate wire.

`python -m akaread coupling` reads the netlist that `signoff run` extracts and prints, for every net, its coupling onto `X` and the coupling of its twin (or of itself, where it has none) onto `Y`. It fails where a switching net differs by more than 10% of the larger value or 0.05 fF, whichever is larger. Supplies and bias lines (`VDD`, `VSS`, `VCLAMP`, `VBL`, `VPREF`, and `refsrc`, the source of the always-on reference finger) are printed and not judged. `make` runs it after the sign-off. In the run that closed the repair, the largest difference was 0.034 fF (`OUTB` onto `X` against `OUT` onto `Y`), and `SAE`, `saeb` and `PRE` differed by 0.003, 0.003 and 0.000 fF.

The price is load. `X` and `Y` now carry 21.2 fF of wiring each (7.4 fF between them, 4.7 fF to the copy sources), against 12.8 and 13.1 fF before.

## Trip and bitline after extraction

`python -m akaread trip` steps the `rppd` length of one read cell by bisection (two ends and nine steps, bounded by count) on the schematic and on the extracted netlist that `signoff run` writes, at `tt_27` and `ss_125`, with the bench column, timing and reference stand-in of the `delay` bench (`templates/benches/trip.sp.j2`). A read counts as LRS when only `OUT` is above half the supply as `EN` falls, as HRS when only `OUTB` is, and as unresolved otherwise. The script finds the least in-read cell current that still reads LRS and the greatest that still reads HRS, and reports the trip as their mean. The in-read current is the cell current averaged from `PRE` falling to `SAE` rising.

After the repair (one run of `python -m akaread trip` on the extracted netlist of the run above):

| Corner | Netlist | HRS edge | LRS edge | Trip | I_REF | Trip less the schematic's |
|---|---|---|---|---|---|---|
| `tt_27` | schematic | 26.00 uA | 26.00 uA | 26.00 uA | 26.00 uA | |
| `tt_27` | extracted | 24.31 uA | 26.95 uA | 25.63 uA | 26.00 uA | -0.37 uA |
| `ss_125` | schematic | 23.41 uA | 23.52 uA | 23.46 uA | 23.25 uA | |
| `ss_125` | extracted | 19.13 uA | 27.03 uA | 23.08 uA | 23.25 uA | -0.38 uA |

The same script on the first layout (its commit checked out beside the repaired one) gave an extracted trip of 21.08 uA at `tt_27` and 19.30 uA at `ss_125`, 4.9 and 4.2 uA below the schematic's.

The extracted trip now lies within 0.4 uA of the schematic's. Between the two edges, however, the extracted slice has not resolved by the time `EN` falls: 2.6 uA wide at `tt_27` and 7.9 uA wide at `ss_125`, where the schematic's is 0.1 uA. The latch starts regenerating from a common mode near 0.1 V, so at first only its PMOS half works, and the larger differential load of `X` and `Y` slows that phase. With no mismatch, a cell 4 uA below `I_REF` at `ss_125` (19.25 uA) is therefore not read in time, while one 4 uA above has 0.2 uA to spare. This stays open (`akaread:near_trip_read` in `signoff/pending`) until the sizing engine sizes the latch for the extracted load.

The LRS bitline of the first layout sat 10 to 13 mV below the schematic's after extraction, at 0.158 V at `ss_125`, under the clamp row's 0.16 V. The cause was the clamp's finger width. The layout draws `MN_CLAMP` in 12 fingers of 0.83 um, while the schematic and the bench's clamp replica had 4 fingers of 2.5 um, and the narrow fingers need a larger gate-source voltage at the same current. Replica and clamp therefore no longer matched after extraction. With both at 12 fingers the trip bench's bitline at `SAE` reads:

| Corner | Netlist | LRS | HRS |
|---|---|---|---|
| `tt_27` | schematic | 0.1709 V | 0.2228 V |
| `tt_27` | extracted | 0.1694 V | 0.2213 V |
| `ss_125` | schematic | 0.1682 V | 0.2280 V |
| `ss_125` | extracted | 0.1665 V | 0.2265 V |

The extracted LRS bitline at `ss_125` is 1.7 mV below the schematic's, inside the row's 0.16 to 0.24 V. The `clamp` bench that judges the row is not built yet.
