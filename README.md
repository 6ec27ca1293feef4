# Viefold

Viefold is a Python layout-primitive library and array compiler for the IHP SG13G2 kit. A block is written as a placement description in Python: rows of primitives, each with its fingers, W, L, orientation and nets. Every primitive is one record that draws its own layout with klayout.db and writes its own netlist lines, so a 48-finger buffer has a netlist that matches its geometry.

Its first design is an impulse-radio UWB emitter after "A 65 nm CMOS Ultra-Low-Power Impulse Radio-Ultra-Wideband Emitter for Short-Range Indoor Localization" (Jazairli and Flandre, 2015). A current-starved ring oscillator sets the pulse repetition frequency, a fast-fall buffer fires the pulse, and an analog output pad with ESD diodes drives a 50 Ω load. Today the library draws multi-finger MOS devices and inverters, MOS and MIM capacitor arrays, rppd resistors, transmission-gate pairs, antenna-diode arrays and guard rings, and those cells pass DRC, LVS, extraction and LEF. The ring oscillator (`vcro`, with its own VCTRL decap) and the RC-triggered supply clamp are laid out and measured on their extracted netlists. The rest of the emitter, and every row not met yet, is listed as open in `signoff/pending`.

## Set-up and use

Two commands do everything on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | makes a Python environment for this checkout in `build/venv`, builds every GDS and netlist into `build/`, and runs the sign-off |
| `make test` | adds pytest to that environment, builds every view, runs the unit tests, compares each cell's netlist with its reference netlist, runs the guard-ring check on every GDS, and runs the whole sign-off |

`make test` is the test command, and CI (`.ci/run`) calls it. Nothing under `build/` is committed.

The environment under `build/venv` sees the machine's own packages (KLayout's Python module and numpy come with the machine) and holds an editable install of this checkout only. Two checkouts on one machine therefore each import their own source. `make test` prints the folder that `viefold` was imported from.

## Tools

The project needs these tools on the PATH: KLayout with its Python module, Magic, netgen, ngspice, Python 3.11, and `signoff`. The machine provides them with the SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`.

`signoff` is the project's sign-off. `signoff run signoff/uwb_emitter.toml` runs the kit's KLayout DRC deck, LVS and parasitic extraction on every listed cell, simulates the benches on the extracted netlists at the specification's corners, plants each listed fault in a copy of the project, and holds each figure against the locked specification in `signoff/uwb_emitter.limits.toml`. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which holds every row, cell and fault that is not built or not met yet.

## Layout

| Folder | Contents |
|---|---|
| `viefold/` | kit objects, primitive records, tiler, layout writer, netlister, LEF writer, build command, netlist comparer, guard-ring check |
| `designs/uwb_emitter/` | placement descriptions of the emitter's cells |
| `ref/` | reference netlists, written from the circuit apart from the records |
| `benches/` | ngspice decks and the hand calculation of inverter 3's switching point |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `doc/` | design notes, the library note, the CI note and the design-review table |
| `tests/` | pytest, with `cases/` (inputs written here), `fixtures/` (tool output kept for tests) and `faults/` (planted test bugs) |
