# Sense amplifier slice

`csa_slice` is the current-mirror current sense amplifier of one bitline. The cell current is taken by a diode-connected PMOS (`MP_CELL`), the reference current by a per-slice finger of the shared reference diode (`MP_REF`), and both are copied at half size into the two sides of an integrating differential stage. A cross-coupled latch strobed by `SAE` regenerates the difference, and two matched buffers drive `OUT` and `OUTB`. Every size and the read timing come from the sizing engine (see the sizing note).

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

A read starts when `WL` and `EN` rise together. The read switch and the clamp's source switch close, the tie and the bitline hold open, and the cell current flows from `VDD` through `MP_READ`, `MP_CELL`, the clamp `MN_CLAMP` and `MN_BL_SW` into the bitline. Because `gcell` starts from the reference level, only the difference between cell and reference current has to settle. The copy `MP_CELL_COPY` feeds `X` and `MP_REF_COPY` feeds `Y`, each through its own `EN`-gated source switch and an `EN`-gated drain switch (`MP_DRAIN_X`, `MP_DRAIN_Y`). When `PRE` falls, the two copied currents charge the matched nodes `X` and `Y`, and their difference integrates into a voltage difference. `SAE` then turns on both tails of the latch, which regenerates. `X` rises for an LRS cell and `Y` for an HRS cell, and exactly one output rises on every read. The read ends when the latch has resolved at `ss_125`, the engine's resolve time after `SAE` (0.64 ns). `EN` and `WL` then fall, so the cell, the read switch and both copies stop drawing current, and the drain switches hold the copies off `X` and `Y` while the latch keeps its state until `PRE` rises.

The wordline edge couples about 0.1 V onto the bitline through the selected access device, so at the start of a read the cell must first pull the bitline back down to the clamp level. Meanwhile `gcell` drifts away from the reference level because `MP_CELL` has no load, and the copy switches kick both gate lines as they close. `PRE` therefore falls once the copied difference has settled to 0.5 uA at `ss_125`, 2.75 ns after `EN` in the present sizing. The sizing note (Settle) gives the model and the sweep it was fitted to.

Every mirror leg has a PMOS switch in its source, sized in proportion to its mirror device, so the four legs see the same drop. The two drain switches are sized like the copies' source switches. `MP_REF` has one as well, with its gate tied to `VSS`. We moved the read switch to the source of `MP_CELL` after an NMOS switch inside the diode loop failed (see the design review table, finding N1). The bitline hold and the clamp's source switch answer finding F2 of the review of the changed design.

## Bench column

The benches read an `sg13_lv_nmos` access device (W = 4 um, L = 0.13 um) in series with an `rppd` of width 0.5 um. The engine trims each length by DC operating points at `tt_27` with 0.2 V across the cell, and the reference stand-in to the centre of the window that the cells give at their clamped levels (see the sizing note, Design point).

| Cell | rppd length (um) | Current at 0.2 V |
|---|---|---|
| LRS | 9.13 | 40.0 uA |
| HRS | 32.10 | 12.0 uA |
| Reference stand-in | 16.31 | 23.75 uA |
| Clamp replica stand-in | 17.70 | 21.9 uA |

The access device drops 224 ohm at 40 uA, which is 4.5% of the LRS cell resistance. The column carries eight cells (cell 0 LRS, cell 1 HRS, the rest alternating and unselected) and 20 fF of wire. Until the reference block exists, the bench makes `I_REF` and the replica current from an `rppd` at 0.2 V through a current-controlled source, so both follow the resistor corner as the bandgap's outputs will. `VCLAMP` comes from a diode-connected replica of `MN_CLAMP` with its source held at 0.2 V. That 0.2 V source also serves as `VBL`.

## Neighbours

The `neighbours` bench puts eight slices on one `VPREF` line, with eight reference fingers fed by eight times the stand-in's share, and on one supply rail with 1 ohm between slices. The supply enters at slice 7, so slice 0, the one read, sits at the far end. Slice 0 first reads a cell 2 uA below `I_REF` beside seven HRS cells, then a cell 2 uA above `I_REF` beside seven LRS cells, both currents taken at the cells' clamped levels. `tests/test_neighbours.py` runs it at all three corners and requires slice 0 to follow its own cell both times. The bench also records `VPREF` at `PRE` falling and its swing from `SAE` to the end of the read.

| Corner | Reads | `VPREF` at `PRE`, HRS and LRS neighbours | Swing after `SAE`, HRS and LRS neighbours |
|---|---|---|---|
| `tt_27` | both | 0.6430, 0.6422 V | 61.0, 9.1 mV |
| `ss_125` | both | 0.6436, 0.6427 V | 62.7, 7.3 mV |
| `ff_m40` | both | 0.6710, 0.6701 V | 60.6, 11.2 mV |

With seven HRS neighbours `VPREF` swings by about 60 mV after `SAE`, as their `Y` nodes rise. The drain switches keep that from reaching `Y` through the copies' overlap until the read ends, and slice 0 has decided by then.

## Sizes

The engine's rules are in the sizing note. In short:

- `MP_CELL` 8/0.5 um in four fingers, the copies 4/0.5 um (k = 1/2), and the reference finger 2/0.5 um, one quarter of `I_REF` in every slice.
- Source and drain switches of 1 um per mirror finger at L = 0.13 um.
- `MN_CLAMP` 10/0.25 um in 10 fingers of 1 um, as the layout draws it. The clamp replica of the benches takes the same sizes.
- Latch pairs 2/0.25 um, tails 4/0.13 um. The integration window is 0.25 ns.
- Buffers 1/1 um (NMOS/PMOS widths) then 1/2 um, into 5 fF.

## Delay

`python -m akaread sim delay --corner CORNER` on the schematic gives these sensing delays (50% of `SAE` to 50% of the output). The bitline at `SAE` comes from the trip bench with the column's LRS and HRS cells.

| Corner | LRS (OUT) | HRS (OUTB) | Bitline, LRS and HRS |
|---|---|---|---|
| `tt_27` | 0.219 ns | 0.237 ns | 0.1703, 0.2224 V |
| `ss_125` | 0.278 ns | 0.293 ns | 0.1676, 0.2272 V |
| `ff_m40` | 0.171 ns | 0.189 ns | 0.1735, 0.2209 V |

After Magic's RC extraction, `signoff run signoff/readpath.toml` on the layout of 180.29 um2 gives (`build/signoff/readpath/spec/values.csv` of the run that closed the sizing engine), with the trip bench's bitline on the extracted netlist:

| Corner | LRS (OUT) | HRS (OUTB) | Bitline, LRS and HRS |
|---|---|---|---|
| `tt_27` | 0.435 ns | 0.457 ns | 0.1688, 0.2208 V |
| `ss_125` | 0.552 ns | 0.568 ns | 0.1660, 0.2254 V |
| `ff_m40` | 0.337 ns | 0.358 ns | 0.1720, 0.2196 V |

`X` and `Y` carry 20.1 fF of wiring each, 6.5 fF of it between them, which counts twice against the latch's differential swing. This is why the extracted slice is about twice as slow as the schematic.

### Crossings

`specs/crossings.toml` lists the crossings of the specification's ranges that the locked corners leave out: slow and cold, fast and hot, each process corner against the other passive corner, and sf and fs at 27 C. The supply is fixed at 1.2 V, so it does not cross. On the schematic:

| Crossing | LRS delay | HRS delay | Bitline, LRS and HRS | Neighbours bench |
|---|---|---|---|---|
| `ss_m40` | 0.279 ns | 0.290 ns | 0.1683, 0.2134 V | reads both cells |
| `ff_125` | 0.179 ns | 0.202 ns | 0.1742, 0.2364 V | reads both cells |
| `ss_125_bcs` | 0.259 ns | 0.273 ns | 0.1642, 0.2260 V | reads both cells |
| `ff_m40_wcs` | 0.185 ns | 0.201 ns | 0.1761, 0.2214 V | reads both cells |
| `sf_27` | 0.224 ns | 0.239 ns | 0.1701, 0.2220 V | reads both cells |
| `fs_27` | 0.215 ns | 0.234 ns | 0.1707, 0.2227 V | reads both cells |

The bitline comes within 4.2 mV of the clamp's lower limit at `ss_125_bcs` and within 3.6 mV of its upper limit at `ff_125`, before mismatch. These crossings are not in the sign-off.

### Hand estimate

`akaread.estimate` builds the LRS delay from four terms, with gm, drive currents and capacitances read from a DC operating point of each device alone (`templates/benches/latch_op.sp.j2`):

1. The `SAE` inverter must pull `saeb` all the way down before the PMOS tail conducts: half the 50 ps `SAE` edge plus 2.2 RC of the inverter, with R = 0.75 VDD / I_dsat.
2. Small-signal regeneration from the integrated difference to VDD/4, with tau = C_X / (gm_n + gm_p). The latch gm is taken at the common mode that the integration reaches.
3. Slew of `X` to 3/4 VDD by the latch PMOS at full drive, where the first buffer has switched.
4. The last buffer into 5 fF, 0.69 RC.

Note that PSP reports `cgg` without the overlaps, so the gate capacitance is `cgg + cgsol + cgdol` (an AC check of a 2/0.25 um NMOS gave 4.9 fF, against 2.5 fF of `cgg` alone). The overlaps of the cross-coupled pair count twice against a differential swing and not at all in common mode.

At `tt_27` the estimate gives C_X = 22 fF, tau = 67 ps and 0.208 ns in all, against 0.219 ns simulated on the schematic. `tests/test_delay.py` holds the two within a factor of 1.4 on every run, which a factor of 2 in either direction breaks. The sizing engine adds the extracted wiring of `X` and `Y` to the same estimate (see the sizing note, Delay).

## Benches

Every bench is a Jinja2 template in `templates/benches/`, rendered with the engine's sizes into `build/benches/`. Until the reference block exists, each one stands it in as the delay bench does. `signoff run signoff/readpath.toml` runs them on the extracted slice at `tt_27`, `ss_125` and `ff_m40`, and the offset bench over 40 mismatch samples at `tt_27`.

| Bench | What it does | Prints |
|---|---|---|
| `delay` | an LRS read, then an HRS read, one cycle apart | `delay_ns`, 50% of `SAE` to 50% of `OUT` or `OUTB` |
| `energy` | the same two reads with the slice on its own supply, integrated over each 5 ns cycle from the rise of `EN` | `energy_pj` per state |
| `offset` | the access device and its wordline pulse stay, and a current source in place of the `rppd` is bisected in 10 steps between 0 and 3·I_REF, keeping the run's mismatch | `offset_ua` (trip less the measured `I_REF`), `range_edge` |
| `clamp` | the two reads of the delay bench | `vbl_v`, the least and greatest bitline level from `PRE` falling to the end of each read |
| `kickback` | two slices on their own columns, one strobed by `SAE` and one with `SAE` held low | `kick_mv`, the largest bitline difference from `SAE` to the end of each read |
| `margin` | the column's LRS and HRS cells read once, then the cell length bisected in 9 steps | `margin_ua`, each state's in-read current from the trip found with resistive cells |

The margin is our own figure, because the offset bench's current source does not see how the clamp moves a resistive cell's current. It is printed as a stretch row and held to the offset limit of 4 uA by a `[[goal]]`. The `offset` bench's planted fault, `tests/faults/mirror_ref_half_width.patch`, halves the units of the reference copy in the sizing rule, so the netlist and the layout follow, and the offset row catches it.

In the sign-off run that closed the benches (`build/signoff/readpath/spec/values.csv`), the extracted slice gave:

| Row | `tt_27` | `ss_125` | `ff_m40` | Limit |
|---|---|---|---|---|
| Sensing delay, LRS and HRS | 0.435, 0.457 ns | 0.552, 0.568 ns | 0.337, 0.358 ns | 1 ns |
| Energy per read, LRS and HRS | 0.471, 0.349 pJ | 0.441, 0.334 pJ | 0.508, 0.370 pJ | 0.3 pJ, open |
| Bitline, LRS | 0.1661 to 0.1707 V | 0.1634 to 0.1676 V | 0.1692 to 0.1735 V | 0.16 to 0.24 V |
| Bitline, HRS | 0.2186 to 0.2226 V | 0.2234 to 0.2271 V | 0.2172 to 0.2211 V | 0.16 to 0.24 V |
| Kickback, LRS and HRS | 1.28, 0.95 mV | 0.73, 0.95 mV | 1.23, 0.97 mV | 20 mV |
| Read margin, LRS and HRS | 10.36, 10.12 uA | 8.15, 9.36 uA | 12.41, 11.19 uA | 4 uA (goal) |

Over the 40 samples the offset had a mean of -0.28 uA and a sigma of 0.98 uA, so mean and 3 sigma span -3.23 to +2.67 uA against 4 uA. The engine predicted 1.15 uA, and `tests/test_montecarlo.py` holds the prediction against these samples on every run.

The bitline's least level in an LRS read at `ss_125` is 0.1634 V, 3.4 mV inside the row, as `SAE` pulls it down while the latch regenerates. Mismatch of the clamp and its replica (3 sigma of 10.5 mV) is not in that figure, and it can take the bitline out of the row (see the sizing note, Clamp).

## Layout

`akaread.layout` reads the rendered netlist and writes a Magic Tcl script that draws every device with the kit's generators, one cell per device, in a PMOS row above an NMOS row. A closed ptap ring runs around the whole slice and a closed ntap ring around the n-well of the PMOS row, tied to `VSS` and `VDD`. Neighbours in a row that share an end net and a finger width are drawn on one diffusion. The `Y` half of the differential stage, latch and buffers is the mirror image of the `X` half. The PMOS row holds, from the left, the `EN` inverter, the tie, the read switch, `MP_CELL`, the cell copy and its switch, the two drain switches in the middle, then the reference copy and its switch, `MP_REF` and its switch, so that the copies and their switches mirror about the centre. Every net runs on a Metal3 track above the rows, with tracks sharing a row where their spans allow. Columns leave the PMOS row in Metal2 and the NMOS row in Metal4 above a via stack.

- The slice measures 180.29 um2 (bounding box, from `signoff`), against 200 um2.
- Each gate stays 330 nm from its ring, because Magic trims or grows pSD by 30 nm at a ring and the rules need 300 nm of pSD around a gate.
- The ptap ring's implant reaches 30 nm beyond the bounding box, so slices placed side by side must overlap by 30 nm for their ring sides to merge.
- `tests/faults/latch_outputs_shorted.patch` makes the generator draw a Metal3 bar from the `X` track to the `Y` track. It is a `[[fault]]` of the sign-off configuration, and LVS catches it on every run.

### X and Y

The latch decides on a few tens of millivolts between `X` and `Y`, so every net that moves during a read must load `X` and `Y` alike, and each must see its own twin of every other net. The first layout had equal totals (12.8 and 13.1 fF) but `SAE`, `saeb` and `PRE` coupled several times more onto `X` than onto `Y`, and its extracted trip lay 5 uA below `I_REF` (design review, E1). The generator now places and routes the two nets as follows.

- `X` and `Y` take adjacent track rows on one common span, clear above the Metal1 of the PMOS row, so that both see the same device strips below them.
- The copy sources (`xsrc`, `ysrc`) take the row below `X` and the row above `Y`, lengthened over the whole span. They hold still from the start of a read to its end, and they shield `X` and `Y` from every track further out. Every other twin pair, the copy drains (`xdrn`, `ydrn`) among them, goes below, in the lowest free rows, and every other net at least two rows away.
- Every column of a switching net near the centre runs through both the `X` and the `Y` track, and a twin's column runs on to its twin's track, so that a wire which crosses one centre net crosses the other too. The columns of `X` and `Y` themselves run through both facing rows. Twin pairs with columns away from the centre keep them all below it.
- The centre tracks run 0.6 um past the outermost buffer column on each side, so that the buffer wires of both latch halves cross them alike.
- Two twins whose gate wires would leave one from a supply strip and the other through a neighbour's gate bar both leave from a supply strip (the `PRE` wires of `MN_RST_X` and `MN_RST_Y`), and a tail between two twins takes its gate wire from both middle supply strips (`MN_TAIL`). The tail weighs 100 times as much as any other device when the NMOS row is aligned to the PMOS row, so that the two latch halves mirror about close axes (0.36 um apart with `MN_TAIL` at 4 um).
- The gate of the always-on reference switch (`MP_REF_SW`, on `VSS`) is tied straight up to the top side of the ptap ring, because every NMOS `VSS` strip now carries a gate wire.

`python -m akaread coupling` reads the netlist that `signoff run` extracts and prints, for every net, its coupling onto `X` and the coupling of its twin (or of itself, where it has none) onto `Y`. It fails where a switching net differs by more than 10% of the larger value or 0.05 fF, whichever is larger. Supplies and bias lines (`VDD`, `VSS`, `VCLAMP`, `VBL`, `VPREF`, and `refsrc`, the source of the always-on reference finger) are printed and not judged. `make` runs it after the sign-off. In the run that closed the sizing engine, the largest difference of a switching net was 0.035 fF (`gcell` onto `X` against `VPREF` onto `Y`), and `SAE`, `saeb` and `PRE` differed by 0.003, 0.003 and 0.001 fF.

The price is load. `X` and `Y` now carry 20.1 fF of wiring each (6.5 fF between them, 4.0 fF to the copy sources), against 12.8 and 13.1 fF in the first layout.

## Trip and bitline after extraction

`python -m akaread trip` steps the `rppd` length of one read cell by bisection (two ends and nine steps, bounded by count) on the schematic and on the extracted netlist that `signoff run` writes, at `tt_27` and `ss_125`, with the bench column, timing and reference stand-in of the `delay` bench (`templates/benches/trip.sp.j2`). A read counts as LRS when only `OUT` is above half the supply as `EN` falls, as HRS when only `OUTB` is, and as unresolved otherwise. The script finds the least in-read cell current that still reads LRS and the greatest that still reads HRS, and reports the trip as their mean. The in-read current is the cell current averaged from `PRE` falling to `SAE` rising.

With the engine's sizes (one run of `python -m akaread trip` on the extracted netlist of the sign-off run above):

| Corner | Netlist | HRS edge | LRS edge | Trip | I_REF | Trip less the schematic's |
|---|---|---|---|---|---|---|
| `tt_27` | schematic | 23.68 uA | 23.68 uA | 23.68 uA | 23.75 uA | |
| `tt_27` | extracted | 23.17 uA | 23.30 uA | 23.24 uA | 23.75 uA | -0.44 uA |
| `ss_125` | schematic | 21.22 uA | 21.22 uA | 21.22 uA | 21.22 uA | |
| `ss_125` | extracted | 20.58 uA | 21.34 uA | 20.96 uA | 21.22 uA | -0.26 uA |

The same script on the first layout (its commit checked out beside the repaired one) gave an extracted trip of 21.08 uA at `tt_27` and 19.30 uA at `ss_125`, 4.9 and 4.2 uA below the schematic's. After the repair of `X` and `Y`, with the hand sizes, the extracted slice left reads within a band 2.6 uA wide at `tt_27` and 7.9 uA wide at `ss_125` unresolved when `EN` fell, because the latch starts from a common mode near 0.1 V, where only its PMOS half works, and the wiring of `X` and `Y` slows that phase. With the engine's sizes and timing, the band between the two edges is 0.13 uA wide at `tt_27` and 0.76 uA at `ss_125`.

The LRS bitline of the first layout sat 10 to 13 mV below the schematic's after extraction, at 0.158 V at `ss_125`, under the clamp row's 0.16 V. The cause was the clamp's finger width. The layout draws `MN_CLAMP` in 12 fingers of 0.83 um, while the schematic and the bench's clamp replica had 4 fingers of 2.5 um, and the narrow fingers need a larger gate-source voltage at the same current. Replica and clamp therefore no longer matched after extraction. With the clamp drawn as its replica, in fingers of one width, the extracted bitline follows the schematic's within 1.8 mV (see Delay for the present figures). The `clamp` bench now judges the row (see Benches), and the sizing note (Clamp) shows that with 3 sigma of mismatch the follower can leave the row at `ss_125`.
