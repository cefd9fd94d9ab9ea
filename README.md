# Akaread

Akaread sizes, draws and signs off the read path of a resistive memory column on IHP SG13G2. The read path has two blocks: a current-mirror current sense amplifier slice (`csa_slice`), one per bitline, and a sub-1 V current-mode bandgap reference (`bandgap`) that gives the slices their reference current, clamp bias and bitline hold level. The device tables and Pelgrom coefficients are built (`doc/device_tables.md`), and the sizing engine sizes both blocks, the slice from our design targets in `specs/readpath.toml` (`doc/sizing.md`) and the reference block from the slice's currents (`doc/bandgap.md`). The slice is laid out and signed off on its extracted netlist. The reference block has its schematic and benches, and its layout comes next.

## Set-up and use

On a fresh machine these two commands do all the set-up:

```
make          # venv, netlists and benches, layout, then signoff run signoff/readpath.toml
make test     # the project's own tests
```

`make` creates `.venv` from `requirements.txt`, generates the device tables into `build/tables/`, sizes the slice into `build/sizing/csa_slice.json` and the reference block into `build/sizing/bandgap.json` (`python -m akaread size-bandgap`), renders the netlists and benches of both into `build/`, draws the layout of every block that has a placement plan in `specs/layout/` with Magic into `build/gds/`, runs our own layout checks on it (`python -m akaread check`: common-centroid groups and their dummies, EXTBlock over every `rppd` body, the LU.b substrate-tie distance and the wide-line spacings), writes the hand-over views of the slice into `build/views/` (`python -m akaread views model`, `lef` and `liberty`: the behavioural Verilog model and xschem symbol and testbench, the LEF abstract from the GDS, and Liberty at every locked corner characterised on the netlist that `signoff extract` writes), runs the sign-off, and then checks that every switching net of the extracted slice loads `X` and `Y` alike (`python -m akaread coupling`). Single steps are `make tables`, `make size`, `make render`, `make layout`, `make check`, `make views` and `make signoff`. `make size` (`python -m akaread size`) prints the sizes and every prediction. `make test` builds the tables and the sizes first, because the prediction tests read them, and it runs the sign-off again when its report is missing or older than the sources, because the offset prediction test reads the sign-off's Monte Carlo. One bench on the schematic at one corner, with our own ngspice runner:

```
.venv/bin/python -m akaread sim delay --corner ss_125
```

The reference block has benches of its own on its schematic: `.venv/bin/python -m akaread.reference tempco --corner ss_125` (or `settle`), and `.venv/bin/python -m akaread loop build/cells/bandgap.spice --corner ff_m40` for the phase margins. `make powerup` runs its power-up bench outside CI (40 mismatch samples at `ff_m40` and `ss_m40`, about 6 minutes on two cores).

After a sign-off, `.venv/bin/python -m akaread trip` finds the trip current of the schematic and of the extracted slice at `tt_27` and `ss_125` (about a minute on eight cores).

## Tools

| Tool | Use |
|---|---|
| Python 3.11 or newer | the `akaread` package; jinja2, numpy, pytest, klayout (our layout checks and the group picture) and matplotlib (documentation plots) from PyPI |
| ngspice 45 | batch simulation, one thread and one folder per run |
| Magic 8.3 | layout, from Tcl that `akaread.layout` writes |
| Icarus Verilog, OpenSTA, Yosys, xschem | tests of the Verilog model, the Liberty files and the xschem views |
| KLayout 0.30 | the kit's DRC and LVS decks, through `signoff` |
| `signoff` | the project's sign-off command, installed on the machine |
| IHP SG13G2 under `$PDK_ROOT` | models, Magic technology and device generators, DRC and LVS decks |

`signoff run signoff/readpath.toml` runs the kit's DRC and LVS, extracts the layout, runs the benches (`delay`, `energy`, `offset` over 40 mismatch samples, `offset_fresh` (the same bench over 80 mismatch samples past the sign-off's seeds, run by our `python -m akaread.slice.fresh`), `clamp`, `kickback` and our own `margin`) on the extracted netlist at every corner of the locked table, and the reference block's benches (`tempco`, with 40 mismatch samples at `tt_27` for the spreads, `settle`, `loop`, `clamp_block` with eight slices on the block, and `clamp_repeat` with the same eight slices reading their LRS cells 24 times back to back) on its schematic until it is laid out, and holds each figure against the specification. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

The requirements name spicelib for running simulations. We use a thin runner of our own (`akaread.ngspice`) instead, because every run needs the kit's `.spiceinit` copied beside the deck and `PDK=ihp-sg13g2` in its environment, and the runner is a few lines. spicelib is therefore not installed. scipy is not installed either until a module imports it.

## Layout of the repository

| Path | Contents |
|---|---|
| `akaread/` | the command (`__main__.py`), which calls both blocks, and the floor that both blocks share and that knows neither: the kit (`kit.py`), the ngspice runner (`ngspice.py`), the bench runner (`sim.py`), the device tables (`tables.py`), the sizes reader (`sizes.py`), the template renderer (`render.py`) and the figure parser (`results.py`) |
| `akaread/slice/` | the slice's engine (`spec.py`, `mirrors.py` for the mirrors and the offset, `clamp.py`, `latch.py` for the latch and the delay, `energy.py` for the energy and the mirroring window, and `engine.py`), the delay estimate (`estimate.py`), the column trims (`column.py`), its netlists and benches (`benches.py`), the trip search (`trip.py`) and the Monte Carlo reader (`montecarlo.py`) |
| `akaread/reference/` | the reference block's engine (`engine.py`), its netlist writer (`netlist.py`), its benches (`benches.py`, run by `python -m akaread.reference`), the loop margins (`loop.py`) and the power-up (`powerup.py`) |
| `akaread/layout/`, `akaread/checks/` | the layout generator and our layout checks |
| `akaread/views/` | the slice's hand-over views |
| `templates/` | Jinja2 templates of the cells and benches |
| `specs/` | design point and targets, the bench column and cycle, the crossings, and each block's placement plan (`specs/layout/`) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs that we wrote, `tests/faults/` the planted faults. No test reads a file from elsewhere yet, so there is no `tests/fixtures/` |
| `views/` | committed views of the slice (Verilog model, xschem symbol and testbench, LEF, Liberty per corner), which the sign-off holds equal to the ones just built; after a change that moves them, run `make views` and copy `build/views/*` here |
| `doc/` | design notes, the datasheet, the design review table and the CI time budget |
| `build/` | everything generated, never committed |

Nothing in the floor, `layout` or `checks` imports a block, and the two blocks do not import each other. The reference engine reads the slice's sizes as data through `akaread.sizes`. `python -m akaread render` writes the cells and benches of both blocks, and a bench that holds the reference block is handed the block's netlist by its caller. `tests/test_package.py` holds the package to this and fails on any import circle.

`$PDK` is set to another kit on these machines, so our ngspice runs set `PDK=ihp-sg13g2` themselves.
