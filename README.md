# segdblin

segdblin is a Python 3.11 library of typed layout primitives for the sky130 process, and the analog blocks that are built from them. Every primitive is a frozen dataclass whose lengths are whole nanometres on the 5 nm grid, and each one writes a SPICE subcircuit, a GDS cell and a LEF abstract from the same object with its `write_views` method. The first block is `dblin_vga`, a thick-oxide dB-linear variable gain amplifier for photodiode receivers on a 3.0 to 3.6 V supply from -40 to 125 °C. Its specification is `signoff/dblin_vga.limits.toml`.

## Running it on a fresh machine

The main job builds every layout and netlist from source and signs the block off:

    make signoff

The tests are run with:

    make test

Both commands create a virtual environment in `.venv` and install the package with its Python dependencies (numpy, scipy, gdstk, klayout and pytest) the first time. CI runs `bash .ci/run`, which calls `make test`, rebuilds everything, runs `make rings` and runs the sign-off.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification rows |
| sky130A process kit under `$PDK_ROOT` (default `/opt/pdk`) | models, DRC decks, Magic and netgen set-up |
| ngspice | the benches |
| Magic, netgen, KLayout | called by `signoff` |
| Python 3.11 | the library and its tests |

`signoff run signoff/dblin_vga.toml` ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI prints at the end of every run. The block is not signed off while that list holds a row.

## Make targets

| target | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/` (`gds/`, `spice/` and `lef/`, one file a cell) |
| `make rings` | builds, then runs the guard ring check on every cell that declares rings (`build/rings/`) |
| `make test` | runs pytest |
| `make signoff` | builds, then runs `signoff run signoff/dblin_vga.toml` |
| `make fault-checks` | plants each ring fault of `tests/faults/` in a copy of the project under `build/faults/` and runs the ring check, DRC, LVS and extraction on `sample_pair` in each |
| `make neg-bench` | runs the schematic bench of the negative exponential generator, `benches/neg.sp`, through `python -m segdblin.benches.neg` |
| `make gain-bench` | runs the gain bench, `benches/gain.sp`, on the block's schematic at tt, 27 °C and 3.3 V through `python -m segdblin.benches.gain` |
| `make cmloop-bench` | runs the bench of the Gilbert cells' common-mode loops, opened at the loads' gates, at tt, 27 °C and 3.3 V |
| `make rail-study` | runs the NEG and converter corner probe on the regulated rail at 3.0, 3.3 and 3.6 V, the rail's loop gain and its mismatch run (`doc/rail.rst`) |
| `make bias-study` | runs the bias's attempts, where its V_bias lands against the band at 45 points, and its 40-seed mismatch run (`doc/bias.rst`) |
| `make converter-study` | runs the converter's sizing attempts over 40 mismatch seeds and the corner probe (`doc/converter.rst`) |
| `make gilbert-study` | runs the Gilbert cells' sizing attempts at the 45 points of the gain bench, and the supply current of each part of the block (`doc/gilbert.rst`) |
| `make study` | runs the three steps of the sizing study, the triode fit, the dual-Taylor x ranges and the tracking of V_cpn (`doc/study.rst`) |
| `make clean` | removes `build/` |

## Repository

| path | contents |
|---|---|
| `segdblin/` | units, kit devices, the sky130 rule table, the ngspice runner, device drawing, routing, blocks, the build, the Python of the benches (`segdblin/benches/`) and the studies (`segdblin/study/`) |
| `benches/` | ngspice decks |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `doc/` | the user guide, the table of design review findings, the NEG corner probe, the converter, the rail, the bias, the Gilbert cells and the sizing study |
| `tests/` | pytest, with `cases/` for the project's own inputs, `fixtures/` for files taken from elsewhere and `faults/` for planted faults |

See `doc/guide.rst` for how the primitives are used and what each cell holds.
