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

A read starts when `WL` and `EN` rise together. The read switch and the clamp's source switch close, the tie and the bitline hold open, and the cell current flows from `VDD` through `MP_READ`, `MP_CELL`, the clamp `MN_CLAMP` and `MN_BL_SW` into the bitline. Because `gcell` starts from the reference level, only the difference between cell and reference current has to settle. The copy `MP_CELL_COPY` feeds `X` and `MP_REF_COPY` feeds `Y`, each through an `EN`-gated drain switch (`MP_DRAIN_X`, `MP_DRAIN_Y`). Both copies share their source (`msrc`) with `MP_CELL`, behind the one read switch. When `PRE` falls, the two copied currents charge the matched nodes `X` and `Y`, and their difference integrates into a voltage difference. `SAE` then turns on both tails of the latch, which regenerates. `X` rises for an LRS cell and `Y` for an HRS cell, and exactly one output rises on every read. The read ends when the latch has resolved at `ss_125`, the engine's resolve time after `SAE` (0.61 ns). `EN` and `WL` then fall, so the cell, the read switch and both copies stop drawing current, and the drain switches hold the copies off `X` and `Y` while the latch keeps its state until `PRE` rises.

The wordline edge couples about 0.1 V onto the bitline through the selected access device, so at the start of a read the cell must first pull the bitline back down to the clamp level. Meanwhile `gcell` drifts away from the reference level because `MP_CELL` has no load, and the copy switches kick both gate lines as they close. `PRE` therefore falls once the copied difference has settled to 0.5 uA at `ss_125`, 2.75 ns after `EN` in the present sizing. The sizing note (Settle) gives the model and the sweep it was fitted to.

`MP_CELL` and both copies sit behind the read switch, which is sized for the sum of their units (8 units of 1 um). `MP_REF` has its own source switch of 1 um per unit, with its gate tied to `VSS`. At the trip every unit carries the same current, so `msrc` and the finger's source see the same drop. The two drain switches are 1 um per copy unit. The four mirror devices are drawn as one common-centroid group of 2/0.5 um unit fingers, closed at each end by a dummy finger (`MP_DUMMY_L`, `MP_DUMMY_R`) with gate, drain and source on `VDD`. We moved the read switch to the source of `MP_CELL` after an NMOS switch inside the diode loop failed (see the design review table, finding N1). The bitline hold and the clamp's source switch answer finding F2 of the review of the changed design.

## Bench column

The benches read an `sg13_lv_nmos` access device (W = 4 um, L = 0.13 um) in series with an `rppd` of width 0.5 um. The engine trims each length by DC operating points at `tt_27` with 0.2 V across the cell, and the reference stand-in to the centre of the window that the cells give at their clamped levels (see the sizing note, Design point).

| Cell | rppd length (um) | Current at 0.2 V |
|---|---|---|
| LRS | 9.13 | 40.0 uA |
| HRS | 32.10 | 12.0 uA |
| Reference stand-in | 16.31 | 23.75 uA |
| Clamp replica stand-in | 17.70 | 21.9 uA |

The access device drops 224 ohm at 40 uA, which is 4.5% of the LRS cell resistance. The column carries eight cells (cell 0 LRS, cell 1 HRS, the rest alternating and unselected) and 20 fF of wire. The benches of one slice stand the reference block in, because the block has no layout yet and signoff does not sign off a row whose bench holds a block without one. The stand-in makes `I_REF` and the replica current from an `rppd` at 0.2 V through a current-controlled source, so both follow the resistor corner as the block's outputs do. `VCLAMP` comes from a diode-connected replica of `MN_CLAMP` with its source held at 0.2 V, and that 0.2 V source also serves as `VBL`. The `neighbours` and `clamp_block` benches hold eight slices on the reference block itself (see the reference block note, Column disturbance).

## Neighbours

The `neighbours` bench puts eight slices on one `VPREF` line, with eight reference fingers fed by eight times the stand-in's share, and on one supply rail with 1 ohm between slices. The supply enters at slice 7, so slice 0, the one read, sits at the far end. Slice 0 first reads a cell 2 uA below `I_REF` beside seven HRS cells, then a cell 2 uA above `I_REF` beside seven LRS cells, both currents taken at the cells' clamped levels. `tests/test_neighbours.py` runs it at all three corners and requires slice 0 to follow its own cell both times. The bench also records `VPREF` at `PRE` falling and its swing from `SAE` to the end of the read.

| Corner | Reads | `VPREF` at `PRE`, HRS and LRS neighbours | Swing after `SAE`, HRS and LRS neighbours |
|---|---|---|---|
| `tt_27` | both | 0.6435, 0.6424 V | 48.9, 7.6 mV |
| `ss_125` | both | 0.6462, 0.6443 V | 45.5, 5.9 mV |
| `ff_m40` | both | 0.6691, 0.6683 V | 50.0, 9.8 mV |

These are one run at each corner of `python -m akaread sim neighbours` on the schematic with the sizes of this note. With seven HRS neighbours `VPREF` swings by about 50 mV after `SAE`, as their `Y` nodes rise. The drain switches keep that from reaching `Y` through the copies' overlap until the read ends, and slice 0 has decided by then.

## Sizes

The engine's rules are in the sizing note. In short:

- `MP_CELL` 8/0.5 um in four fingers, the copies 4/0.5 um (k = 1/2), and the reference finger 2/0.5 um, one quarter of `I_REF` in every slice.
- The read switch 8/0.13 um for the eight units behind it, the finger's source switch and the drain switches 1 um per unit at L = 0.13 um, except `MP_DRAIN_Y` at L = 0.19 um, which balances the copy drains' wiring (see Offset and layout).
- Two dummy fingers of 2/0.5 um, one at each end of the mirror group.
- `MN_CLAMP` 10/0.25 um in 10 fingers of 1 um, as the layout draws it. The clamp replica of the benches takes the same sizes.
- Latch pairs 2/0.5 um (NMOS) and 2/0.25 um (PMOS), tails 4/0.13 um. The integration window is 0.4 ns.
- Buffers 1/1 um (NMOS/PMOS widths) then 1/2 um, into 5 fF.

## Delay

`python -m akaread sim delay --corner CORNER` on the schematic gives these sensing delays (50% of `SAE` to 50% of the output). The bitline at `SAE` comes from the trip bench with the column's LRS and HRS cells.

| Corner | LRS (OUT) | HRS (OUTB) | Bitline, LRS and HRS |
|---|---|---|---|
| `tt_27` | 0.213 ns | 0.237 ns | 0.1704, 0.2224 V |
| `ss_125` | 0.277 ns | 0.301 ns | 0.1676, 0.2272 V |
| `ff_m40` | 0.158 ns | 0.185 ns | 0.1735, 0.2209 V |

After Magic's RC extraction, `signoff run signoff/readpath.toml` on the layout of 198.62 um2 gives (`build/signoff/readpath/spec/values.csv` of the `make all` run that preceded the commit of the balanced copy drains and the 0.4 ns integration), with the `clamp` bench's least and greatest bitline of each state:

| Corner | LRS (OUT) | HRS (OUTB) | Bitline, LRS and HRS |
|---|---|---|---|
| `tt_27` | 0.479 ns | 0.493 ns | 0.1656 to 0.1723, 0.2180 to 0.2243 V |
| `ss_125` | 0.608 ns | 0.616 ns | 0.1629 to 0.1682, 0.2227 to 0.2291 V |
| `ff_m40` | 0.366 ns | 0.383 ns | 0.1688 to 0.1761, 0.2167 to 0.2227 V |

`X` and `Y` carry about 27 fF each of extracted wiring, 10.6 fF of it between them, which counts twice against the latch's differential swing. This is why the extracted slice is about twice as slow as the schematic.

### Crossings

`specs/crossings.toml` lists the crossings of the specification's ranges that the locked corners leave out: slow and cold, fast and hot, each process corner against the other passive corner, and sf and fs at 27 C. The supply is fixed at 1.2 V, so it does not cross. On the schematic:

| Crossing | LRS delay | HRS delay | Bitline, LRS and HRS | Neighbours bench |
|---|---|---|---|---|
| `ss_m40` | 0.272 ns | 0.287 ns | 0.1683, 0.2134 V | reads both cells |
| `ff_125` | 0.169 ns | 0.206 ns | 0.1743, 0.2364 V | reads both cells |
| `ss_125_bcs` | 0.246 ns | 0.271 ns | 0.1643, 0.2259 V | reads both cells |
| `ff_m40_wcs` | 0.181 ns | 0.203 ns | 0.1761, 0.2213 V | reads both cells |
| `sf_27` | 0.219 ns | 0.239 ns | 0.1701, 0.2219 V | reads both cells |
| `fs_27` | 0.207 ns | 0.235 ns | 0.1707, 0.2226 V | reads both cells |

The bitline comes within 4.3 mV of the clamp's lower limit at `ss_125_bcs` and within 3.6 mV of its upper limit at `ff_125`, before mismatch. These figures are one run each of the `delay` and `neighbours` benches and of the trip bench's reads on the schematic with the sizes of this note. These crossings are not in the sign-off.

### Hand estimate

`akaread.slice.estimate` builds the LRS delay from four terms, with gm, drive currents and capacitances read from a DC operating point of each device alone (`templates/benches/latch_op.sp.j2`):

1. The `SAE` inverter must pull `saeb` all the way down before the PMOS tail conducts: half the 50 ps `SAE` edge plus 2.2 RC of the inverter, with R = 0.75 VDD / I_dsat.
2. Small-signal regeneration from the integrated difference to VDD/4, with tau = C_X / (gm_n + gm_p). The latch gm is taken at the common mode that the integration reaches.
3. Slew of `X` to 3/4 VDD by the latch PMOS at full drive, where the first buffer has switched.
4. The last buffer into 5 fF, 0.69 RC.

Note that PSP reports `cgg` without the overlaps, so the gate capacitance is `cgg + cgsol + cgdol` (an AC check of a 2/0.25 um NMOS gave 4.9 fF, against 2.5 fF of `cgg` alone). The overlaps of the cross-coupled pair count twice against a differential swing and not at all in common mode.

At `tt_27` the estimate gives C_X = 26 fF, tau = 74 ps and 0.195 ns in all, against 0.213 ns simulated on the schematic (`python -m akaread.slice.estimate` and `python -m akaread sim delay`, one run each on the sizes of this note). `tests/test_delay.py` holds the two within a factor of 1.4 on every run, which a factor of 2 in either direction breaks. The sizing engine adds the extracted wiring of `X` and `Y` to the same estimate (see the sizing note, Delay).

## Benches

Every bench is a Jinja2 template in `templates/benches/`, rendered with the engine's sizes into `build/benches/`. The benches below stand the reference block in as the delay bench does. `signoff run signoff/readpath.toml` runs them on the extracted slice at `tt_27`, `ss_125` and `ff_m40`, and the offset bench over 40 mismatch samples at `tt_27`.

| Bench | What it does | Prints |
|---|---|---|
| `delay` | an LRS read, then an HRS read, one cycle apart | `delay_ns`, 50% of `SAE` to 50% of `OUT` or `OUTB` |
| `energy` | the same two reads with the slice on its own supply, integrated over each 5 ns cycle from the rise of `EN` | `energy_pj` per state |
| `offset` | the access device and its wordline pulse stay, and a current source in place of the `rppd` is stepped in 12 runs between 0 and 3·I_REF, keeping the run's mismatch | `offset_ua` (trip less the measured `I_REF`), `band_ua`, `unresolved`, `range_edge` |
| `clamp` | the two reads of the delay bench | `vbl_v`, the least and greatest bitline level from `PRE` falling to the end of each read |
| `kickback` | two slices on their own columns, one strobed by `SAE` and one with `SAE` held low | `kick_mv`, the largest bitline difference from `SAE` to the end of each read |
| `margin` | the column's LRS and HRS cells read once, then the cell length stepped in 9 runs | `margin_ua`, each state's in-read current from its own edge found with resistive cells, and `band_ua` |

A read counts as LRS only when `OUT` is above half the supply and `OUTB` below it at the sampling time (`SAE` plus 1 ns), as HRS only in the opposite case, and as unresolved otherwise, as `akaread.slice.trip` counts it. The offset and margin benches therefore bisect two brackets, one on the least current that reads LRS and one on the greatest that reads HRS, each step halving the wider one. An unresolved read closes both brackets from the inside. The offset bench first reads 3 uA below and above `I_REF`, and where either read lands on the wrong side it steps twice as far out, within 0 to 3·I_REF, so a trip near `I_REF` is bracketed in two reads and the one of the planted halved reference copy, near I_REF/2, in a few more. A bench that finds no LRS or no HRS read in its 12 reads prints `range_edge = 1`. The trip is the mean of the two edges and `band_ua` their distance. `tests/test_benches.py` runs both benches on stand-in slices from `tests/cases/` whose outputs follow the stepped current or length alone, with a band where neither or both outputs rise, and requires the band's edges to be found. The `unresolved_band` goal holds the band under 3.0 uA. The engine's bound (`unresolved_band` in the sizing output) was 3.09 uA when the goal was set and is 3.39 uA with the longer NMOS latch pair, and the goal was kept: the estimate resolves an LRS read at `ss_125` in its delay, and a smaller difference needs tau ln(nominal over difference) more, so by the sampling time every difference above 14.4 uA · exp(-(1 - 0.605) ns / 185 ps), 1.70 uA, has resolved on either side.

The margin is our own figure, because the offset bench's current source does not see how the clamp moves a resistive cell's current. It is printed as a stretch row and held to the offset limit of 4 uA by a `[[goal]]`. The `offset` bench's planted fault, `tests/faults/mirror_ref_half_width.patch`, halves the units of the reference copy in the sizing rule, so the netlist and the layout follow, and the offset row catches it.

In the sign-off of the `make all` run that preceded the commit of the balanced copy drains and the 0.4 ns integration (`build/signoff/readpath/spec/values.csv`), the extracted slice gave:

| Row | `tt_27` | `ss_125` | `ff_m40` | Limit |
|---|---|---|---|---|
| Sensing delay, LRS and HRS | 0.479, 0.493 ns | 0.608, 0.616 ns | 0.366, 0.383 ns | 1 ns |
| Energy per read, LRS and HRS | 0.491, 0.377 pJ | 0.459, 0.361 pJ | 0.534, 0.399 pJ | 0.3 pJ, open |
| Bitline, LRS | 0.1656 to 0.1723 V | 0.1629 to 0.1682 V | 0.1688 to 0.1761 V | 0.16 to 0.24 V |
| Bitline, HRS | 0.2180 to 0.2243 V | 0.2227 to 0.2291 V | 0.2167 to 0.2227 V | 0.16 to 0.24 V |
| Kickback, LRS and HRS | 2.41, 1.71 mV | 0.93, 1.75 mV | 3.26, 1.72 mV | 20 mV |
| Read margin, LRS and HRS | 9.81, 9.94 uA | 7.29, 7.70 uA | 12.02, 11.52 uA | 4 uA (goal) |
| Unresolved band of the margin bench | 0.85 uA (3 reads) | 2.63 uA (4 reads) | 0.20 uA (2 reads) | |

Over the 40 samples the offset had a mean of -0.03 uA and a sigma of 0.93 uA, so mean and 3 sigma span -2.82 to +2.76 uA against 4 uA. Every sample had at least one unresolved read. The `offset_fresh` row runs the same bench on 80 samples past the sign-off's seeds (seeds 1001 to 1080), which gave a mean of 0.00 uA, a sigma of 0.86 uA and a span of -2.58 to +2.58 uA, with bands of 0.66 to 0.89 uA, so the offset row does not rest on one seed block. The sign-off runs the samples at `tt_27` only. The same bench on the signed netlist at each extreme corner, 80 samples with the same seeds (`akaread.slice.fresh` run by a script of ours outside CI, once), gave a mean of -0.16 uA and a sigma of 1.03 uA at `ff_m40`, a span of -3.25 to +2.94 uA, and +0.20 uA and 0.70 uA at `ss_125`, -1.89 to +2.29 uA (`akaread:offset_corners` in `signoff/pending`). The engine predicted a sigma of 0.88 uA, and `tests/test_montecarlo.py` holds the prediction against the sign-off's samples on every run. The sizing note (Offset) gives the parts of the spread and the changes that lowered it, and the mean comes from the layout (see Offset and layout below).

The bitline's least level in an LRS read at `ss_125` is 0.1629 V, 2.9 mV inside the row, as `SAE` pulls it down while the latch regenerates. Mismatch of the clamp and its replica (3 sigma of 10.5 mV) is not in that figure, and it can take the bitline out of the row (see the sizing note, Clamp).

## Layout

`akaread.layout` draws every block from its rendered netlist and its placement plan (`specs/layout/csa_slice.toml` for the slice). The package reads the netlist (`netlist.py`), draws and measures each device with the kit's Magic generators (`devices.py`), places the rows (`placement.py`, `planner.py`), routes the tracks (`routing.py`) and writes one Magic Tcl script per cell (`magic.py`). The plan holds what is particular to a block: the order of each row, the common-centroid groups with their dummies, the mirror twins and track pairs, and the nets that must load `X` and `Y` alike. A new block needs a plan and a netlist, not new code.

The slice is a PMOS row above an NMOS row. A closed ptap ring runs around the whole slice and a closed ntap ring around the n-well of the PMOS row, tied to `VSS` and `VDD`. Neighbours in a row that share an end net and a finger width are drawn on one diffusion. The `Y` half of the latch and buffers is the mirror image of the `X` half. The PMOS row holds, from the left, the `EN` inverter, the drain switch of `X`, the read switch, the drain switch of `Y`, the tie, the mirror group and the finger's switch, then the buffers and the latch. The NMOS row holds the bitline hold and switch, the clamp, the resets and the equaliser, the tie and the `EN` inverter, then the buffers and the latch. Every net runs on a Metal3 track above the rows, with tracks sharing a row where their spans allow. Columns leave the PMOS row in Metal2 and the NMOS row in Metal4 above a via stack. The row orders were chosen by drawing and extracting the orders of the devices left of the group and left of the latch, and keeping one with the smallest outline that passes the coupling check below and keeps the offset row (see Offset and layout).

### Mirror group

The four mirror devices are drawn as 9 unit fingers of 2/0.5 um with a dummy at each end, in one diffusion inside the n-well ring. `MP_REF` (one unit) sits in the middle, and each other device is split in halves placed mirror-wise about it, in the order `MP_REF_COPY`, `MP_CELL`, `MP_CELL_COPY` outwards. The unit counts are the engine's sizes, and the engine takes the group's members from the same plan, so the two cannot disagree.

![Mirror group of csa_slice: D CC C C RC R RC C C CC D](figures/mirror_group.png)

The picture shows the front-end layers and Metal1 of the group (C `MP_CELL`, CC `MP_CELL_COPY`, R `MP_REF`, RC `MP_REF_COPY`, D dummy). `doc/mirror_group_png.py` draws it from `build/gds/csa_slice.gds` with KLayout in batch and the kit's layer properties.

### Checks

`python -m akaread check` reads the GDS of every planned block with the `klayout` Python package and prints one table per cell. `make` runs it after the layout and before the sign-off, and it fails on any violation or on a check that cannot run.

| Check | What is measured | Limit |
|---|---|---|
| Common centroid | each device's centroid (mean of its unit gate centres) from the group's centre, along the row; a dummy at each end | 10 nm |
| EXTBlock | EXTBlock (111/0) over every `rppd` body | whole body |
| LU.b | largest distance from any N+ active outside an n-well to a substrate tie | 20 um |
| Wide-line spacing | Metal1 wider than 0.3 um: 0.22 um over a run above 1 um; Metal2 to Metal5 wider than 0.39 um: 0.24 um; 0.6 um where width and run pass 10 um; TopMetal2 wider than 5 um: 5 um over a run above 50 um | as given |

Figures of the slice, from `python -m akaread check` in the `make all` run that preceded the commit of the mirror group:

| Check | Figure |
|---|---|
| `MP_CELL`, `MP_CELL_COPY`, `MP_REF`, `MP_REF_COPY` centroids | +0.0 nm each, dummies at both ends |
| LU.b | 1.330 um (0.05 um grid, at most 0.035 um more) |
| EXTBlock | no `rppd` in the slice |
| Wide-line spacing | no Metal1 wider than 0.3 um, no Metal2 to Metal4 wider than 0.39 um, no Metal5 or TopMetal2 |

Each check is held in `tests/test_layout_rules.py` and `tests/test_centroid.py` against a hand measurement on small layouts that the tests write (an N+ area 12 by 13 um from its tie, a Metal1 line 0.08 um past its space, a half-covered `rppd` body, a group with its centroids 1 um off), besides the cases just inside and just past each limit.

- The slice measures 198.62 um2 (bounding box, from `signoff`), against 200 um2.
- Each gate stays 330 nm from its ring, because Magic trims or grows pSD by 30 nm at a ring and the rules need 300 nm of pSD around a gate.
- The ptap ring's implant reaches 30 nm beyond the bounding box, so slices placed side by side must overlap by 30 nm for their ring sides to merge.
- `tests/faults/latch_outputs_shorted.patch` makes the generator draw a Metal3 bar from the `X` track to the `Y` track, and LVS catches it. `tests/faults/mirror_dummy_deleted.patch` makes the generator leave out the left dummy of every group, and our check catches it. Both are `[[fault]]` entries of the sign-off configuration and run on every sign-off.

### Resistor rows and other blocks

Every block with a plan in `specs/layout/` is drawn by `python -m akaread layout` from its plan and its rendered netlist, with no code of its own. A plan may add a resistor row (`[rows.resistors]`, `kind = "rppd"`) below the NMOS row. The resistors stand upright in the p-substrate with their tops level, and their `bn` must be `VSS`. An end on `VSS` is drawn at the bottom and strapped to the ptap ring in Metal1. Every other end takes a column and a track like a transistor strip, the bottom one from a via stack one column aside. Each resistor is placed as far left as it can go while its columns keep a column pitch from those of the NMOS row and its body stays clear of the NMOS supply straps.

- The kit's `rppd` generator is called with `bar 0` and `guard 0`, because the cell's own ptap ring ties the substrate.
- Magic writes no EXTBlock (111/0) over an `rppd`, and without it the kit's LVS finds no resistor. The generator adds it to the GDS with KLayout over every body that our own check (`extblock_cover`) finds, enclosing the whole resistor poly by 180 nm (Rppd.d).
- A block without centre tracks packs its tracks from the lowest row upwards, heavier nets first.

`mirror_load` is the first such block: a PMOS mirror of two 2/0.5 um units per device in a common-centroid group with a dummy at each end, an NMOS input device of 2/1 um on `VBN` and an `rppd` load of 0.5/4 um from `OUT` to `VSS`. Its sizes are fixed in `templates/cells/mirror_load.spice.j2`.

| Port | Use |
|---|---|
| `VBN` | gate of the NMOS input device, which sinks the mirror's diode current |
| `OUT` | drain of the mirror copy and top of the load |
| `VDD` | supply, ntap ring |
| `VSS` | ground, ptap ring and the load's bottom end |

### X and Y

The latch decides on a few tens of millivolts between `X` and `Y`, so every net that moves during a read must load `X` and `Y` alike, and each must see its own twin of every other net. The first layout had equal totals (12.8 and 13.1 fF) but `SAE`, `saeb` and `PRE` coupled several times more onto `X` than onto `Y`, and its extracted trip lay 5 uA below `I_REF` (design review, E1). The generator now places and routes the two nets as follows.

- `X` and `Y` take adjacent track rows on one common span, clear above the Metal1 of the PMOS row, so that both see the same device strips below them.
- The copy drains take the rows beside the centre, `xdrn` below `X` and `ydrn` above `Y`, lengthened over the whole span. Each is held by its drain switch and moves only with its own side, and they shield `X` and `Y` from every track further out. Every other twin pair goes below, in the lowest free rows, and every other net at least two rows away.
- Every column of a switching net near the centre runs through both the `X` and the `Y` track, and a twin's column runs on to its twin's track, so that a wire which crosses one centre net crosses the other too. The columns of `X` and `Y` themselves run through both facing rows. Twin pairs with columns away from the centre keep them all below it.
- The centre tracks run 0.6 um past the outermost buffer column on each side, so that the buffer wires of both latch halves cross them alike.
- Two twins whose gate wires would leave one from a supply strip and the other through a neighbour's gate bar both leave from a supply strip (the `PRE` wires of `MN_RST_X` and `MN_RST_Y`), and a tail between two twins takes its gate wire from both middle supply strips (`MN_TAIL`). The tail weighs 100 times as much as any other device when the NMOS row is aligned to the PMOS row, so that the two latch halves mirror about close axes (0.36 um apart with `MN_TAIL` at 4 um).
- The gate of the always-on reference switch (`MP_REF_SW`, on `VSS`) is tied straight up to the top side of the ptap ring, because every NMOS `VSS` strip now carries a gate wire.

`python -m akaread coupling` reads the netlist that `signoff run` extracts and prints, for every net, its coupling onto `X` and the coupling of its twin onto `Y`. A net without a twin, or whose twin is held during a read, is compared with itself. This is how the cell diode's gate (`gcell`) is judged, because its twin `VPREF` puts no charge on `Y` (design review, G6). The check fails where a switching net differs by more than 10% of the larger value or 0.05 fF, whichever is larger. Supplies and bias lines (`VDD`, `VSS`, `VCLAMP`, `VBL`, `VPREF`, and `refsrc`, the source of the always-on reference finger) are printed and not judged. It also sums every capacitance on `X` and on `Y` and fails where the two totals are more than 5% apart, because their difference shows as offset. `make` runs it after the sign-off.

In the `make all` run that preceded the commit of the balanced copy drains and the 0.4 ns integration, the totals were 27.21 fF on `X` and 26.78 fF on `Y` (1.6% apart). The switching net nearest its limit was `OUT` onto `X` against `OUTB` onto `Y` (0.026 fF apart, limit 0.05 fF), and `gcell` loaded `X` and `Y` with 0.240 and 0.222 fF. The copy drains, which join `X` and `Y` through the drain switches while the read lasts, carried 16.16 fF (`xdrn`) and 12.07 fF (`ydrn`). The check prints these and does not judge them; the longer drain switch of `Y` balances them (see Offset and layout).

### Offset and layout

Passing the coupling check does not make the offset small. The gate lines and the copy drains are loaded unequally by the group and its wiring, and the nets that move while the read integrates kick `gcell` and `VPREF` by different fractions of their swing. Over 14 row orders that fit in 200 um2 and were extracted, the trip found with resistive cells at `tt_27` lay between -0.64 and +3.56 uA from `I_REF`, against -0.15 uA on the schematic (design review, G7). We kept the order whose sign-off offset stays within its row. The copy drains' wiring still differs by 4.1 fF, and `MP_DRAIN_Y`, drawn at L = 0.19 um against 0.13 um for `MP_DRAIN_X`, balances it (sizing note, Offset). The extracted trip lies 0.20 uA below `I_REF` at `tt_27` and 0.19 uA below at `ss_125`, within 0.05 uA of the schematic's (see the table below), and the offset bench's mean is -0.03 uA on the sign-off's samples and 0.00 uA on the 80 of `offset_fresh`. A group order that balances the copy drains by itself moved the mean to -0.13 uA at `tt_27` and -0.50 uA at `ff_m40` but does not fit 200 um2 (design review, G8). The gate lines are not balanced; on the trip bench they are the smaller term.

## Trip and bitline after extraction

`python -m akaread trip` steps the `rppd` length of one read cell by bisection (two ends and nine steps, bounded by count) on the schematic and on the extracted netlist that `signoff run` writes, at `tt_27` and `ss_125`, with the bench column, timing and reference stand-in of the `delay` bench (`templates/benches/trip.sp.j2`). A read counts as LRS when only `OUT` is above half the supply when the outputs are read (`SAE` plus 1 ns), as HRS when only `OUTB` is, and as unresolved otherwise. The script finds the least in-read cell current that still reads LRS and the greatest that still reads HRS, and reports the trip as their mean. The in-read current is the cell current averaged from `PRE` falling to `SAE` rising.

With the engine's sizes, the mirror group and the balanced copy drains (one run of `python -m akaread trip` on the extracted netlist of the run above):

| Corner | Netlist | HRS edge | LRS edge | Trip | I_REF | Trip less the schematic's |
|---|---|---|---|---|---|---|
| `tt_27` | schematic | 23.60 uA | 23.64 uA | 23.62 uA | 23.79 uA | |
| `tt_27` | extracted | 23.20 uA | 23.97 uA | 23.59 uA | 23.79 uA | -0.03 uA |
| `ss_125` | schematic | 21.00 uA | 21.04 uA | 21.02 uA | 21.26 uA | |
| `ss_125` | extracted | 19.71 uA | 22.42 uA | 21.07 uA | 21.26 uA | +0.05 uA |

The same script on the first layout (its commit checked out beside the repaired one) gave an extracted trip of 21.08 uA at `tt_27` and 19.30 uA at `ss_125`, 4.9 and 4.2 uA below the schematic's. After the repair of `X` and `Y`, with the hand sizes, the extracted slice left reads within a band 2.6 uA wide at `tt_27` and 7.9 uA wide at `ss_125` unresolved when `EN` fell, because the latch starts from a common mode near 0.1 V, where only its PMOS half works, and the wiring of `X` and `Y` slows that phase. With the engine's sizes, timing and the mirror group, the band between the two edges is 0.77 uA wide at `tt_27` and 2.71 uA at `ss_125`. It was 0.17 and 0.97 uA with the NMOS latch pair at 0.25 um, which regenerates faster, and the 0.25 ns integration; the `unresolved_band` goal holds the band of the offset bench under 3.0 uA.

The LRS bitline of the first layout sat 10 to 13 mV below the schematic's after extraction, at 0.158 V at `ss_125`, under the clamp row's 0.16 V. The cause was the clamp's finger width. The layout draws `MN_CLAMP` in 12 fingers of 0.83 um, while the schematic and the bench's clamp replica had 4 fingers of 2.5 um, and the narrow fingers need a larger gate-source voltage at the same current. Replica and clamp therefore no longer matched after extraction. With the clamp drawn as its replica, in fingers of one width, the extracted bitline follows the schematic's within 1.8 mV (see Delay for the present figures). The `clamp` bench now judges the row (see Benches), and the sizing note (Clamp) shows that with 3 sigma of mismatch the follower can leave the row at `ss_125`.

## Views

`make views` writes the hand-over views into `build/views/`, and their committed copies are in `views/`. The sign-off's `rebuilt` check holds the two equal, and its `lef` check holds the LEF against the layout. The datasheet (`doc/datasheet_csa_slice.md`) gives the specification rows after extraction.

| View | Generator | Source |
|---|---|---|
| `csa_slice.v`, behavioural model | `akaread.views.verilog` | the engine's sizes and its delay estimate at `tt_27` |
| `csa_slice.sym`, `csa_slice_tb.sch` (xschem) | `akaread.views.xschem` | the rendered netlist and the pin table above |
| `csa_slice.lef` | `akaread.views.lef` | the signed GDS and the subcircuit's ports |
| `csa_slice_<corner>.lib` | `akaread.views.liberty` | benches on the netlist that `signoff extract` writes |

The model has the ports of the subcircuit in its order, with the analogue pins as `inout wire`. The cell state is a real-valued current, not a port, so a testbench sets it by hierarchical assignment (`slice.cell_ua = 40.0`), and the model trips at `ref_ua`, `I_REF` at `tt_27` (23.787 uA), as the circuit does. A one-bit stand-in could not show a read just past the trip. While `PRE` is high both outputs are low. On the rising edge of `SAE` with `EN` high, `OUT` rises for a cell current above `ref_ua` and `OUTB` otherwise, 0.497 ns later. That delay is the engine's estimate at `tt_27` with the extracted wiring of `X` and `Y`, because the sign-off's figures are made after the views. It is 11% longer than the extracted slice's 0.448 ns. A strobe with `EN` low, or with `VDD` and `VSS` not at 1 and 0, leaves both outputs unknown.

The Liberty files time `SAE` to `OUT` and `OUTB` as a rising-edge arc over three `SAE` slews (40, 100 and 200 ps) and three loads (2, 5 and 15 fF), and `PRE` to both outputs as a clear arc, which OpenSTA times only after `set sta_preset_clear_arcs_enabled 1`. Input capacitances of `EN`, `PRE` and `SAE` are the charge drawn from each pin's source over a swing, divided by the swing. The leakage figure is the idle supply current times `VDD`, which is mostly the always-on reference finger (`I_REF`/4). `tests/test_liberty.py` holds one delay against the delay bench on the same netlist (within 5%) and the `SAE` capacitance against a hand sum of its gate capacitances.
