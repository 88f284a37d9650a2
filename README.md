# crest-tile

crest-tile is a library of upset-hardened leaf cells for IHP SG13G2 and the hit-counter macro that is built from them. Every cell is drawn by the project's own Rust generator, which reads its rule values, layers and row template from the PDK at build time and writes GDS itself. The cells abut the kit's sg13g2_stdcell rows (3.78 um high, 0.48 um site, rails and pins on Metal1) and tie their wells and substrate as the kit's cells do.

## 1. Status

The central cells crt_ce2_x1 and crt_rdz_x2 are drawn, characterised at the typical and slow corners, and pass every drawn and models check of sign-off. The table below gives the cells built so far. The areas are the figures `CELL.area_um2` of `signoff run signoff/crest.toml`, and the kit cell's area is taken from its LEF. Delay, energy and leakage beside the kit cell are given in each cell's datasheet in `doc/datasheets/`.

| cell | function | sites | area (um²) | kit cell for comparison | its area (um²) |
|---|---|---|---|---|---|
| crt_ce2_x1 | two-input C-element with keeper | 7 | 12.70 | sg13g2_dlhq_1 | 30.84 |
| crt_rdz_x2 | three-state column read-out driver, drive 2 | 9 | 16.33 | sg13g2_ebufn_2 | 18.14 |

Both cells are placed and routed by OpenROAD beside the kit's cells in the block crest_vote_bus of `flow/routed` (section 10), whose GDS passes the kit's DRC and LVS in sign-off's routed check.

The TNU latch crt_tnul_x1 exists as a schematic, reconstructed from the stacked-transistor paper in `doc/tnul_reconstruction.rst`. Its paper bench runs on that schematic until the cell is drawn.

Everything that is not met or not built yet is listed, one row each with its reason, in `signoff/pending`, which CI prints on every run.

## 2. Getting started

A fresh machine of the project's kind has the tools of section 3. Two commands are needed.

| command | what it does |
|---|---|
| `make` | builds the generator, draws every cell from the default spec (`spec/hitcnt.toml`) and writes its views into `build/`: GDS, LEF and CDL, the netlist of `signoff extract`, Liberty at both corners from `crest char`, and the Verilog models |
| `make test` | runs the unit tests, the spec-file and read-back tests, the second-simulation checks of the Liberty and the datasheets, the strike checks of crt_tnul_x1, the routed block (`make routed`) and its testbench on the design and on the routed netlist, and `signoff run signoff/crest.toml` |

`make views` copies the built LEF, CDL, Liberty and Verilog into the committed `lef/`, `cdl/`, `lib/` and `verilog/` folders. Sign-off holds the committed copies to the rebuilt ones, so they must be refreshed after a change to a layout, a schematic or the characteriser. `make datasheets` regenerates the pages and layout pictures in `doc/datasheets/`.

## 3. Tools

The project needs the tools below. CI (`.ci/run`) installs the Debian packages it uses and stops with a message if any other tool is missing.

| tool | use |
|---|---|
| Rust (cargo) | the generator (`crest`) and its tests |
| KLayout with its Python module (`$PYTHON_EXE`, else `python3` on the PATH) | read-back dump, layout pictures, DRC through sign-off |
| ngspice | characterisation (`crest char`) and the second-simulation checks |
| Magic, Netgen | extraction and LVS through sign-off |
| Yosys, OpenROAD and OpenROAD-flow-scripts with its ihp-sg13g2 platform (`$FLOW_HOME`, default `/opt/orfs/flow`) | the routed block |
| Icarus Verilog | the routed block's testbench |
| Python 3 (standard library) | the datasheet hand check |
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
| Metal1 track pitch and offset | `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` |
| device models | `libs.tech/ngspice/models/cornerMOSlv.lib` (sections mos_tt and mos_ss) and the compiled models in `libs.tech/ngspice/osdi` |
| kit cells for comparison | `libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` and `..._slow_1p08V_125C.lib` |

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
| `inject.charge_long_fc` | charge of a multi-node strike with the 50/200 ps pulse (fC) | above 0, at most 2000 |
| `inject.charge_short_fc` | charge of a multi-node strike with the 0.1/3 ps pulse (fC) | above 0, at most 2000 |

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

## 7. crt_rdz_x2

crt_rdz_x2 drives the column read-out line. Z follows A while OE is high and floats while OE is low. A and OE are inverted into an and oen, and the output stage is two series stacks on either side of a shared Z contact, with the enable devices (OE on the NMOS side, oen on the PMOS side) at the rails and the data devices (gate an) at Z. Each stack is 1.12 um wide on the PMOS side and 0.74 um on the NMOS side, so the stage matches a drive-2 inverter. The pins are listed below.

| pin | direction | track (um) |
|---|---|---|
| A | input | 0.48 |
| OE | input | 2.88 |
| Z | three-state output | 2.40 |
| VDD, VSS | supply rails | |

## 8. crt_tnul_x1

crt_tnul_x1 is the triple-node-upset self-recovering latch of the stacked-transistor paper, transparent while GATE is high. Its schematic, `cells/crt_tnul_x1/crt_tnul_x1.spice`, is rebuilt from section III of the paper, and `doc/tnul_reconstruction.rst` lists every device with the sentence that places it, the inferred devices with their reasons, the reason for every size, and the results of the strike benches on the schematic. The cell is not drawn yet, so it has no LEF, Liberty or Verilog. The pins are listed below.

| pin | direction | function |
|---|---|---|
| D | input | data |
| GATE | input | transparent while high |
| Q | output | stored value, through an output inverter pair |
| VDD, VSS | supply rails | |

A strike case writes the latch as a counter stage does. The run starts transparent at the complement of the value to store, GATE is pulsed high for 2 ns with D at the value, D returns to the complement 0.2 ns after GATE falls, and the strike lands 2 ns after GATE falls. A strike is a double-exponential current between the node and ground, 50/200 ps or 0.1/3 ps, at the charge that `spec/hitcnt.toml` states for the shape. The case is recovered when n1 to n11, qs and Q are, 3 ns (long pulse) or 1 ns (short pulse) after the strike, within 10% of VDD of their levels 10 ps before it. The commands are listed below.

| command | what it does |
|---|---|
| `crest paper` | the signoff bench `paper`: the triples n2, n3, n4 and n6, n8, qs with D = 0 in the paper's directions, both shapes, printing `n2n3n4` and `n6n8q` |
| `crest strike levels` | node levels with no strike, the strikeable nodes by the polarity rule and their differences from the paper's lists |
| `crest strike degraded` | levels of the nodes pulled up through a stacked NMOS, after a write, at DC and after a strike, and the gates they drive |
| `crest strike section4` | the single, double and triple strikes of the paper's section IV |
| `crest strike flip` | the least charge that flips each strikeable storage node, for each shape |
| `make tnul-study` | all of the above at both corners into `build/study/` |
| `make strike-check` | the reconstruction table against the schematic, the polarity test against the paper, the injected charge of each shape, and an inverter's flip charge against a hand calculation |

On the schematic the paper bench reads 1 for both triples at the typical corner and 0 for both at the slow corner, where one shape of each triple is still upset at the check. Section 11 of the reconstruction document gives the mechanism of every miss, and `signoff/pending` holds both rows.

## 9. Characterisation

`crest char` characterises every cell at the corners of `signoff/crest.limits.toml` on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's device models, and writes one Liberty file per corner (`build/lib/crest_typ_1p20V_25C.lib` and `build/lib/crest_slow_1p08V_125C.lib`). The units, thresholds (delay at 50%, slew from 20 to 80%) and 7 by 7 axes are the kit's. The load axis of a drive-2 cell is doubled, as the kit scales its stronger cells. Each table runs in one ngspice process that steps through its 49 points, one thread per process, in its own folder under `build/runs/char`, on as many workers as there are cores. The command prints the number of ngspice runs, simulations and CPU seconds of each cell and corner.

The figures are defined as follows.

| figure | definition |
|---|---|
| delay and slew | The input is a straight ramp and the output drives a capacitor. The cell is walked into the arc's state by input vectors held 2 ns each. |
| enable | As a delay, with the output held at the other rail until the enable edge begins. |
| disable | The output is held at half the supply by a source. The delay runs from the enable pin's 50% point until the source's current has fallen to 10% of what the driver gave, and the slew is the fall of that current from 80% to 20%. Neither depends on the load. |
| internal energy | Energy from VDD over the edge, less leakage over the window, and less C V² of the load when the output rises. |
| input capacitance | Charge drawn from the input's source over the edge at the lightest point, divided by the swing, for each direction. |
| three-state output capacitance | Charge over swing of a ramp forced onto the output with the driver off. |
| leakage | VDD power at a DC operating point of each state. A stored level is steered by a nodeset on the output. |

A C-element holds its state without a clock, so crt_ce2_x1 is modelled with a statetable. `crest verilog` writes each Verilog model from the typical Liberty file, a sequential primitive for a statetable and an assignment for a function, with specify delays at an input slew of 0.0966 ns and a load of 0.0234 pF per unit of drive. sign-off does not simulate disable arcs or compare the three-state output's capacitance, so `make char-check` compares both with ngspice's own measures at one point (the disable delays within 5% or 2 ps, the capacitance with an AC run within 20%). `make datasheet-check` compares each datasheet's delays, slews and energies with a second ngspice run and recomputes its ratios from the kit's Liberty text.

## 10. Routed block

`make routed` places and routes crest_vote_bus, a small design of `flow/routed` in which four sources, each kept in two copies and voted bit by bit by crt_ce2_x1, take turns on a three-state bus through crt_rdz_x2. The flow is OpenROAD-flow-scripts on the ihp-sg13g2 platform, run in `build/block`. `flow/routed/README.md` describes the design, the flow settings and how a new row cell joins the block. Sign-off's routed check reads the final database and GDS that `[routed]` in `signoff/crest.toml` names.

The block's figures are listed below. They come from `make routed` at commit 3d371df on 8 cores, and the flow's time is that of its stage line.

| figure | value |
|---|---|
| crest cells | 32 (16 crt_ce2_x1, 16 crt_rdz_x2), 464.5 um² |
| kit cells other than fill | 145, 3207.9 um² |
| kit fill cells | 368, 1226.5 um² |
| core | 72.00 by 68.04 um, 4898.9 um² |
| utilisation | 0.750 (OpenROAD reports 3672 um², 75%) |
| crest cells upright and flipped | crt_ce2_x1 7 and 9, crt_rdz_x2 5 and 11 |
| flow CPU and wall time on 8 cores | 153.8 s CPU, 97.4 s wall |

The detailed router reached every pin of both cells with no change to a pin shape or track, and finished with no violation.

## 11. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| `crates/geom` | shapes, cells, instances and arrays, transforms, GDS writer, rule-aware builders, gds21 read-back dump |
| `crates/sg13g2` | PDK reader, row frame, contact and pad builders |
| `crates/cells` | one generator per cell |
| `crates/char` | cell models for characterisation, ngspice decks and runner, measures, Liberty writer and reader, strike sources, polarity rule, strike cases and their judge |
| `crates/views` | LEF, CDL, Verilog and datasheet writers |
| `crates/crest` | the `crest` command, the spec reader and the routed block's report |
| `cells/` | schematics |
| `benches/` | the strike deck of crt_tnul_x1 |
| `flow/routed/` | the routed block: its design, synthesis script, flow configuration and report script |
| `lef/`, `cdl/`, `lib/`, `verilog/` | committed views |
| `scripts/` | KLayout read-back dump and layout picture, read-back comparison, stage timer |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | command-line, read-back, datasheet and routed-block tests, with their input cases in `tests/cases/` |
| `doc/` | design review table, datasheets, reconstruction of crt_tnul_x1 |
