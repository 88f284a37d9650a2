# crest-tile

crest-tile is a library of upset-hardened leaf cells for IHP SG13G2 and the hit-counter macro that is built from them. Every cell is drawn by the project's own Rust generator, which reads its rule values, layers and row template from the PDK at build time and writes GDS itself. The cells abut the kit's sg13g2_stdcell rows (3.78 um high, 0.48 um site, rails and pins on Metal1) and tie their wells and substrate as the kit's cells do.

## 1. Status

The first central cell, crt_ce2_x1, is drawn and passes the drawn checks of sign-off. The table below gives the cells built so far. The area is the figure `crt_ce2_x1.area_um2` of `signoff run signoff/crest.toml`, and the kit cell's area is taken from its LEF.

| cell | function | sites | area (um²) | kit cell for comparison | its area (um²) |
|---|---|---|---|---|---|
| crt_ce2_x1 | two-input C-element with keeper | 7 | 12.70 | sg13g2_dlhq_1 | 30.84 |

Everything that is not met or not built yet is listed, one row each with its reason, in `signoff/pending`, which CI prints on every run.

## 2. Getting started

A fresh machine of the project's kind has the tools of section 3. Two commands are needed.

| command | what it does |
|---|---|
| `make` | builds the generator and draws every cell from the default spec (`spec/hitcnt.toml`) into `build/` (GDS, LEF, CDL) |
| `make test` | runs the unit tests, the spec-file tests, the read-back test and `signoff run signoff/crest.toml` |

`make views` copies the built LEF and CDL into the committed `lef/` and `cdl/` folders. Sign-off holds the committed copies to the rebuilt ones, so they must be refreshed after a layout change.

## 3. Tools

The project needs the tools below. CI (`.ci/run`) installs the Debian packages it uses and stops with a message if any other tool is missing.

| tool | use |
|---|---|
| Rust (cargo) | the generator (`crest`) and its tests |
| KLayout with its Python module (`$PYTHON_EXE`) | read-back dump, DRC through sign-off |
| ngspice, Magic, Netgen | simulation, extraction and LVS through sign-off |
| `signoff` | the project's sign-off |
| the ihp-sg13g2 PDK under `$PDK_ROOT` | rules, layers, models and reference cells |

`signoff` is the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which is not a sign-off. The specification's limits are in `signoff/crest.limits.toml`, a locked copy that is never edited. `signoff run` compares it with the lock on every run.

The crate gds21 is used at version 3.0.0-pre.2, the version that the crate registry serves. It is used only to read GDS back, never to write it.

## 4. Inputs from the PDK

Every technology value is read from the PDK when the generator runs, and `crest kit` prints what was read. The files are listed below, relative to `$PDK_ROOT/ihp-sg13g2`.

| input | file |
|---|---|
| rule values | `libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json` |
| routing layers | `libs.tech/klayout/tech/sg13g2.map` |
| all other layers | `libs.tech/klayout/tech/sg13g2.lyp` |
| row template | `libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`, cell sg13g2_inv_1 |
| site | `libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`, SITE CoreSite |

The stream map names only the metal, via and label layers, so the diffusion, poly, well and implant layers are read from the layer properties file. A layer that both files name must have the same number in both, or the generator stops. A missing or unreadable PDK file stops the generator with a message that names the file.

## 5. Spec file

`spec/hitcnt.toml` holds the macro's size and the pin track of every pin of each cell. A pin track is the x of the pin's vertical Metal1 track from the cell's left edge, on the 0.48 um site grid and strictly inside the cell. The generator checks that the drawn pin covers its track. The keys are listed below.

| key | meaning | range |
|---|---|---|
| `kit` | the PDK | `ihp-sg13g2` only |
| `macro.columns`, `macro.rows` | array size | 1 to 64 |
| `macro.counter_width` | bits per pixel | 1 to 32 |
| `cell.NAME.sites` | cell width in sites | 1 or more |
| `cell.NAME.pins` | pin name to track x (um) | on the site grid, inside the cell |

A missing or garbled file, an unknown key, a value out of range and any kit name other than ihp-sg13g2 are refused with a message that names the file and the key.

## 6. crt_ce2_x1

crt_ce2_x1 is a two-input C-element. Y follows A and B when they agree and holds its value otherwise. The inputs drive two series stacks into the inverted output node x, and a keeper inverter from Y back to x holds the state. The keeper devices are 0.15 um wide and 0.5 um long, so that either stack overpowers them at the slow corner. The pins are listed below.

| pin | direction | track (um) |
|---|---|---|
| A | input | 0.48 |
| B | input | 0.96 |
| Y | output | 2.88 |
| VDD, VSS | supply rails | |

The schematic in `cells/crt_ce2_x1/crt_ce2_x1.spice` is circuit source, written apart from the layout. The generator draws the devices of that schematic, and LVS holds the two to each other.

## 7. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| `crates/geom` | shapes, cells, instances and arrays, transforms, GDS writer, rule-aware builders, gds21 read-back dump |
| `crates/sg13g2` | PDK reader, row frame, contact and pad builders |
| `crates/cells` | one generator per cell |
| `crates/views` | LEF and CDL writers |
| `crates/crest` | the `crest` command and the spec reader |
| `cells/` | schematics |
| `lef/`, `cdl/`, `verilog/` | committed views |
| `scripts/` | KLayout read-back dump, read-back comparison, stage timer |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | read-back and command-line tests, with their input cases in `tests/cases/` |
| `doc/` | design review table |
