# crest-tile

crest-tile is a library of upset-hardened leaf cells for IHP SG13G2 and the hit-counter macro that is built from them. Every cell is drawn by the project's own Rust generator, which reads its rule values, layers and row template from the PDK at build time and writes GDS itself. The cells abut the kit's sg13g2_stdcell rows (3.78 um high, 0.48 um site, rails and pins on Metal1) and tie their wells and substrate as the kit's cells do.

## 1. Status

The central cells crt_ce2_x1 and crt_rdz_x2 are drawn, characterised at the typical and slow corners, and pass every drawn and models check of sign-off. The table below gives the cells built so far. The areas are the figures `CELL.area_um2` of `signoff run signoff/crest.toml`, and the kit cell's area is taken from its LEF. Delay, energy and leakage beside the kit cell are given in each cell's datasheet in `doc/datasheets/`.

| cell | function | sites | area (um²) | kit cell for comparison | its area (um²) |
|---|---|---|---|---|---|
| crt_ce2_x1 | two-input C-element with keeper | 7 | 12.70 | sg13g2_dlhq_1 | 30.84 |
| crt_rdz_x2 | three-state column read-out driver, drive 2 | 9 | 16.33 | sg13g2_ebufn_2 | 18.14 |
| crt_tnul_x1 | TNU self-recovering latch on two clock rails | 151 | 273.97 | sg13g2_dlhq_1 | 30.84 |

The cells are placed and routed by OpenROAD beside the kit's cells in the block crest_vote_bus of `flow/routed` (section 10), whose GDS passes the kit's DRC in sign-off's routed check. Its LVS does not pass yet, for the reason given below.

crt_tnul_x1 passes every drawn and models check of sign-off, and the capture bench holds its setup tables to what the latch does at their own values (section 9). Its slow-corner setup of D rising, 0.806 ns against GATE1 and 0.828 ns against GATE2 at 0.0966 ns on both pins, is above the 0.5 ns that keeps the count windows within 2 ns (architecture, section 3.2), a row of `signoff/pending`. Its drawing does not yet keep Metal2 and Metal3 out of the bands along the rails where a power grid drops its via stacks, and it is 151 sites wide against the 104 of the design review. Within those bands a single-row latch has 8 tracks of each routing layer, while 14 of its nets cross the busiest cut, and no drawing of it has yet routed on them (`doc/design_review.rst`, section 8). Its hardening rows (the inject bench's singles, pairs, triples and charge margins, the paper triples and the one-rail rule) are not all met on the extracted cell yet and stand in `signoff/pending` with their figures (section 8). The hardening study, with the node-flip charges beside those of the kit latch, is `doc/hardening.rst`.

Everything that is not met or not built yet is listed, one row each with its reason, in `signoff/pending`, which CI prints on every run.

## 2. Getting started

A fresh machine of the project's kind has the tools of section 3. Two commands are needed.

| command | what it does |
|---|---|
| `make` | builds the generator, draws every cell from the default spec (`spec/hitcnt.toml`) and writes its views into `build/`: GDS, LEF and CDL, the netlist of `signoff extract`, Liberty at both corners from `crest char`, and the Verilog models |
| `make test` | runs the unit tests, the spec-file and read-back tests, the second-simulation checks of the Liberty and the datasheets, the strike checks of crt_tnul_x1 (restarted cases against full runs, a flip charge against a forced ramp, the transparent current against C V f, the spacing script on drawn islands), the coupling report of the latch's storage nodes and its tests, the layout pictures, the routed block (`make routed`) and its testbench on the design and on the routed netlist, and `signoff run signoff/crest.toml` |

`make views` copies the built LEF, CDL, Liberty and Verilog into the committed `lef/`, `cdl/`, `lib/` and `verilog/` folders. Sign-off holds the committed copies to the rebuilt ones, so they must be refreshed after a change to a layout, a schematic or the characteriser. `make datasheets` regenerates the pages and layout pictures in `doc/datasheets/`. A cell wider than about three times its height is pictured in segments of no more than about 12 um, stacked at the page's width and each titled with its span.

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

crt_tnul_x1 is the triple-node-upset self-recovering latch of the stacked-transistor paper, on two clock rails. It is transparent only while GATE1 and GATE2 are both high, so that a strike on one rail's clock nodes never writes it. Its schematic, `cells/crt_tnul_x1/crt_tnul_x1.spice`, is rebuilt from section III of the paper, and `doc/tnul_reconstruction.rst` lists every device with the sentence that places it, the inferred devices with their reasons, the project's changes (the two rails, the phase inverters of each rail and the output pair) and the reason for every size. The pins are listed below. A user who needs a plain latch ties GATE1 and GATE2 together.

| pin | direction | function |
|---|---|---|
| D | input | data |
| GATE1 | input | rail 1, buffered inside the cell beside module one |
| GATE2 | input | rail 2, buffered inside the cell beside module three |
| Q | output | stored value, through an output inverter pair |
| VDD, VSS | supply rails | |

Each transmission gate and write device of the paper is a rail-1 device in series with a rail-2 device. The clocked element of module one is on rail 1 and that of module three on rail 2, each with a device of the other rail in parallel, so that both stay driven while one gate is high alone. The Liberty file models the cell as a latch with the enable `GATE1&GATE2`, with arcs from D and from each gate, the setup and hold of D against the falling edge of each gate, and the least high pulse of each gate.

The layout is drawn on the device grid of `crates/cells/src/grid.rs`. The cell's generator (`crates/cells/src/tnul.rs`) holds only its column order, each column a gate or a diffusion on the NMOS and PMOS rows named as in the schematic. The table is generated from the device rows of `cells/crt_tnul_x1/crt_tnul_x1.rows` by `scripts/tnul_columns.py`, and `make cli` checks that the two agree. The grid draws the diffusions, gates, contacts and gate pads from the kit's rule values, and the track router (`crates/cells/src/router.rs`) wires every net with vertical Metal1 straps in the columns and horizontal runs on nine tracks of Metal2, and of Metal3 for the longest nets, by negotiation until no two nets meet. Metal2 and Metal3 are obstructions in the LEF, and the upper Metal1 track of every pin is kept free of both. The modules lie side by side in the order one, two, three, with the rail-1 phases at the left end and the rail-2 phases at the right end, 61.5 um apart.

The cell is 2.05 times the kit latch's area per transistor (3.51 um² for each of its 78 transistors, against 1.71 um² for the 18 of sg13g2_dlhq_1). `crest build` prints the width of its columns as each cause is added to the device rules, and the nets that cross its busiest cut. The figures of the present drawing are given below.

| cause | width (um) | added (um) |
|---|---|---|
| device rules | 42.880 | 42.880 |
| gate pads (gates of two rows side by side) | 45.145 | 2.265 |
| via pitch between neighbouring columns | 56.600 | 11.455 |
| empty columns for the router | 70.700 | 14.100 |
| pin tracks | 72.145 | 1.445 |
| rounding to whole sites | 72.480 | 0.335 |

Fourteen nets cross the busiest cut, on 9 tracks of Metal2 and of Metal3. The bands of section 3.1 of the architecture leave 8 tracks of each layer, and `cargo test -p crest` holds every cell of the default spec to those bands. crt_tnul_x1 fails that test with 279 Metal2 and 16 Metal3 shapes outside them, a miss that the test reads from `signoff/pending`.

`make coupling` reads the extracted netlist and prints, for every storage node, its wiring capacitance and the share of it coupled to the four clock phases, against a bound of 15%. A node above the bound fails unless `signoff/pending` holds a row `coupling:crt_tnul_x1:NODE`, and a row for a node within the bound fails too. On the present drawing twelve nodes lie above it, n9 the most at 48.3% (9.89 of 20.49 fF), and the phases carry 19.7 to 31.7 fF of wiring each. The report counts the capacitors of the netlist only, since the devices' capacitances are in their models.

A strike case writes the latch as a counter stage does, from one of two starts. The written start is transparent at the complement, both gates are pulsed high for 2 ns with D at the value, D returns to the complement after they fall, and the strike lands 2 ns after they fall. The held start is the DC operating point of the latch holding the same value, with both gates low and D at the complement. A case is recovered when n1 to n11, qs and Q end on their stored side and within 10% of VDD of the range between their written level and their level before the strike, 3 ns (long pulse) or 1 ns (short pulse) after it.

Each strike is a double-exponential current whose charge is exact by construction. A 1 V step passes through a lag of the rise constant and a buffered lag of the fall constant, and an F source copies the second lag's capacitor current into the struck node at the gain Q / 1 pC. The integral of that current is the capacitor's final charge times the gain, whatever time steps ngspice takes. The commands are listed below.

| command | what it does |
|---|---|
| `crest paper` | the signoff bench `paper`: the triples n2, n3, n4 and n6, n8, qs with D = 0 in the paper's directions, both shapes, both starts, printing `n2n3n4` and `n6n8q` |
| `crest inject` | the signoff bench `inject`: singles, pairs and triples of strikeable nodes from both starts, each restarted from a quiet run of its value and start, the flip charge of every strikeable node and a single strike of 2 pC on each, printing the rows in % and `qinj_margin_long` and `qinj_margin_short`; `--latch kit` runs the same on sg13g2_dlhq_1 |
| `crest rails` | the signoff bench `rails`: the one-rail rule, with either gate high alone and D at the complement, at the DC point after a 0.1 s hold and for a 20 ns pulse, printing `one_rail` |
| `crest strike levels` | node levels with no strike, the strikeable nodes by the polarity rule and their differences from the paper's lists |
| `crest strike write` | every storage node at the check of a write of each value, with its margin past VDD/2, also where the write failed |
| `crest capture` | the signoff bench `capture`: the latch at each of its four setup entries at the fastest slew (D rising and falling against each gate), from the operating point with both gates high and D at the old level, judged on Q and every storage node 50 ns after the edge, printing `setup_at_table` |
| `crest strike degraded` | levels of the nodes pulled up through a stacked NMOS, after a write, at DC and after a strike, and the gates they drive |
| `crest strike section4` | the single, double and triple strikes of the paper's section IV |
| `crest strike flip` | the least charge that flips each strikeable storage node, for each shape |
| `make tnul-study` | the strike sets above at both corners into `build/study/` |
| `make study-inject` | `crest inject` on crt_tnul_x1 and sg13g2_dlhq_1 at both corners, and the spacing of the storage pairs beside their outcomes, into `build/study/` |
| `make study-full` | every triple of strikeable nodes, h nodes included, at both corners, as a score outside CI |
| `make spacing` | the least diffusion distance of every pair of storage nodes and h nodes, and the rail separation, from the GDS |
| `make strike-check` | the reconstruction table against the schematic, the polarity test against the paper, the injected charge of each shape into a resistor and into a capacitor, and an inverter's flip charge against a hand calculation |
| `make inject-check` | restarted cases against their full runs, and the flip charge of n3 on the extracted cell against a forced ramp |

On the extracted cell the inject bench gives the figures of `doc/hardening.rst`, section 2: at the typical corner 93.0% and 100% of the singles, 73.3% and 96.6% of the pairs and 47.3% and 82.0% of the triples recover (long and short pulse), and at the slow corner the 2 ns write does not toggle the latch, so every row is 0. The paper and rails benches give the figures below, from `signoff sim signoff/crest.toml paper` and `rails` at commit 29327c4 at each corner. The paper bench gave the same verdicts with the exact strike source at commit a35bda9 (`crest strike paper --netlist build/extracted/crt_tnul_x1.spice` at each corner). None of these rows is met yet, and each stands in `signoff/pending` with its reason.

| row | typical | slow |
|---|---|---|
| paper_n2n3n4 | 0 (3 of 4 cases recovered) | 0 (the write leaves n6 and n10 short of VDD/2) |
| paper_n6n8q | 0 (no case recovered) | 0 (the write leaves n6 and n10 short of VDD/2) |
| one_rail | 1 | 0 (the write leaves n6 and n10, or n1, n5, n7, n8 and n9, on the old side of VDD/2) |

The signoff bench `transparent` (`benches/transparent.sp`) holds both gates high, toggles D with a 20 ns period and prints the average supply current over ten periods, 13.28 uA at the typical corner and 12.98 uA at the slow one. The planted fault `tests/faults/module1_clocked_element_removed.patch`, which closes module one's loop while the latch is transparent, raises it 2.2 and 2.8 times. The specification has no row for the figure yet, so the fault waits in `signoff/pending`.

## 9. Characterisation

`crest char` characterises every cell at the corners of `signoff/crest.limits.toml` on the netlist that `signoff extract` writes (`build/extracted/CELL.spice`), with the kit's device models, and writes one Liberty file per corner (`build/lib/crest_typ_1p20V_25C.lib` and `build/lib/crest_slow_1p08V_125C.lib`). The units, thresholds (delay at 50%, slew from 20 to 80%) and 7 by 7 axes are the kit's. The load axis of a drive-2 cell is doubled, as the kit scales its stronger cells. Each table runs in one ngspice process that steps through its 49 points, one thread per process, in its own folder under `build/runs/char`, on as many workers as there are cores. A point's print step is an eighth of its input ramp and its longest step ten times that. A point whose longest step is over a tenth of its output's 20 to 80% edge in that run is run again in a second process of its table, with both steps at that tenth, and the second run gives its figures, because an output that moves inside a slow input ramp is otherwise crossed in a few long steps. The command prints the number of ngspice runs, simulations and CPU seconds of each cell and corner.

The cells are characterised and verified at 25 and 125 °C only. The slow Liberty file does not bound crt_tnul_x1 at the slow process and 25 °C, where D rising is not stored at the file's own setup values, and no setup is characterised there. Below 25 °C no figure is given, and at the slow process and -40 °C a 2 ns write of 1 into crt_tnul_x1 fails, as it does at 25 °C, where the least pulse width of GATE1 at 0.0966 ns is 2.515 ns. At -40 °C Q rises during the pulse, falls back through half the supply 24 ns after it and is at 0 when read 100 ns later (the characteriser's pulse deck of GATE1 for a write of 1, at ss and 1.08 V, with a 2 ns pulse at the fastest slew, on the extracted cell of commit 0934576). The same deck keeps Q at 125 °C.

The figures are defined as follows.

| figure | definition |
|---|---|
| delay and slew | The input is a straight ramp and the output drives a capacitor. The cell is walked into the arc's state by input vectors held 2 ns each. |
| enable | As a delay, with the output held at the other rail until the enable edge begins. |
| disable | The output is held at half the supply by a source. The delay runs from the enable pin's 50% point until the source's current has fallen to 10% of what the driver gave, and the slew is the fall of that current from 80% to 20%. Neither depends on the load. |
| internal energy | Energy from VDD over the edge, less leakage over the window, and less C V² of the load when the output rises. |
| input capacitance | Charge drawn from the input's source over the edge at the lightest point, divided by the swing, for each direction. For the D pin of crt_tnul_x1 this is the charge of a transparent write, most of it drawn through the write devices after the edge, so a timing tool overstates the delay of the cell that drives D, which is pessimistic for setup and optimistic for hold. |
| three-state output capacitance | Charge over swing of a ramp forced onto the output with the driver off. |
| leakage | VDD power at a DC operating point of each state. A stored level is steered by a nodeset on the output. |

crt_tnul_x1 is modelled as a latch group with the enable `GATE1&GATE2`. Each gate's arc to Q is measured with the other gate high. The setup and hold of D against the falling edge of each gate are found by bisection on 4 by 4 tables of the kit's constraint axes. Every trial starts from the operating point with both gates high and D at the old level, where the latch has settled as it does when D has held that level for a long time, because a settled latch is the hardest for the new value to overwrite. A trial works when Q reaches its level within 10% of the rail and stays there, and every storage node ends on the side of the value that Q holds, over the 20 ns simulated after the edges. Near its setup boundary the settled latch passes the error round its three modules for up to 18 ns at the typical corner, and Q moves each time, so a shorter run passes setups at which the cell keeps the old value in the end. A node pulled up through a stacked NMOS is judged only where it must be low, because it rises to its high level over microseconds. The table holds the boundary plus 2 ps and 5% of the boundary. Every table value is run once more with the tables' own integration options and steps, and one that fails there is raised by the same guard and run again.

The least pulse width of GATE1 and of GATE2 is the least time between the 50% points of a high pulse of that gate, with the other gate held high, that writes both values. A trial starts from the operating point with the latch transparent at the complement of the value, closes the gate, moves D to the value and pulses the gate. It works when Q reaches the value's rail within 10% and stays there, and every storage node ends on the value's side, 100 ns after the pulse, because a write can leave module two on the old side until the other two modules restore it after the pulse. The table is `min_pulse_width` on each gate, with the other gate as its `when`, on the kit's four constraint slews, and holds the longer of the two values' boundaries with the same guard, confirmed as the setups are. `crest char` also finds the widths at ss, 1.08 V and 25 °C, where the slow process writes the latch more slowly than at 125 °C, and writes them to `build/lib/crest_pulse_widths.txt` for the datasheet. There they are judged on Q alone, because at that temperature module two can still be on the old side 100 ns after the pulse (write of 0 through GATE1, pulses up to 3 ns at the fastest slew).

The signoff bench `capture` (`crest capture` with `benches/capture.sp`) holds the Liberty to what the settled latch does. For each gate and each edge of D it reads the setup at the fastest slew of both pins, starts from the operating point with both gates high and D at the old level, moves D by that setup before the gate falls, and requires Q within 10% of the new rail and every storage node on the new side 50 ns later. It prints `setup_at_table`, 1 when all four capture, and the row `setup_at_table` of `signoff/crest.toml`, which the project adds beside the specification's rows, requires 1 at both corners. The table below gives the setups that it reads and their outcome, from `signoff sim signoff/crest.toml capture` on the Liberty of commit 3fce8a6 at each corner.

| case | typical setup (ns) | slow setup (ns) | outcome |
|---|---|---|---|
| D rising against GATE1 | 0.4502 | 0.8139 | captured at both corners |
| D falling against GATE1 | 0.1204 | 0.2684 | captured at both corners |
| D rising against GATE2 | 0.4587 | 0.8308 | captured at both corners |
| D falling against GATE2 | 0.0802 | 0.1563 | captured at both corners |

Its leakage states are reached by a DC sweep along their input sequence, because a nodeset does not hold the latch's state when ngspice falls back to gmin stepping. The latch took 2,280 CPU seconds at the typical corner and 2,050 at the slow one, most of it in the setup and hold search, and 253 for the pulse widths at 25 °C (`make models` on 8 cores at commit 0934576).

A C-element holds its state without a clock, so crt_ce2_x1 is modelled with a statetable. `crest verilog` writes each Verilog model from the typical Liberty file, a sequential primitive for a statetable and an assignment for a function, with specify delays at an input slew of 0.0966 ns and a load of 0.0234 pF per unit of drive. The statetable's state moves only once the inputs have matched a row that sets it for the cell's own delay into that level, the least over its arcs at 0.0966 ns and the tables' least load (0.097 ns to 1 and 0.126 ns to 0 for crt_ce2_x1). The model gets the delay from an inertial assignment, which drops an agreement shorter than it, as when A and B swap and pass through (1,1) or (0,0) for an instant or a few picoseconds, which the cell rides through.

The signoff bench `swap` (`crest swap` with `benches/swap.sp`) holds the model to the extracted crt_ce2_x1. From the operating point with A and B at the held level, B moves away and then A and B swap twice, with 0.1 ns ramps and 1 fF on Y: at one instant, 5 ps apart and 0.5 ns apart, either pin first. The same moves drive the model in Icarus, which takes A first and then B first where the pins move together. In each of the three windows the bench compares whether Y passed VDD/2 (changed, in the model) and where it ended. It prints `same_instant` and `skewed`, 1 when the model matches the cell in every window of those cases, and the project's rows `swap_same_instant` and `swap_skewed` of `signoff/crest.toml` require 1 at both corners. `signoff sim signoff/crest.toml swap` on the model of commit 730a6b0 gave 1 for both figures at both corners: the cell and the model hold Y at every swap at one instant and 5 ps apart, and both move Y at the swaps 0.5 ns apart that pass through the opposite level.

Sign-off does not simulate disable arcs or compare the three-state output's capacitance, so `make char-check` compares both with ngspice's own measures at one point (the disable delays within 5% or 2 ps, the capacitance with an AC run within 20%). It also runs the characteriser's table deck of the slow corner's enable edge of crt_rdz_x2 (Z falling) at the slowest OE slew and the lightest load on a fixed 1 ps step, and holds the Liberty's delay to that run within 5% or 2 ps. It also holds the latch's setup of D rising against GATE1 and the least pulse width of GATE1 at the fastest slew, at the typical corner, to runs from the settled start with a longest step of 5 ps and 10 ps: the latch must store D at the table's value and lose it 30% short of it, read 50 ns after the edge, and a pulse of the table's width must write both values, read 100 ns after the pulse, while one 30% shorter must lose one of them. `make datasheet-check` compares each datasheet's delays, slews and energies with a second ngspice run and recomputes its ratios from the kit's Liberty text.

## 10. Routed block

`make routed` places and routes crest_vote_bus, a small design of `flow/routed` in which four sources, each kept in two copies and voted bit by bit by crt_ce2_x1, take turns on a three-state bus through crt_rdz_x2, and four crt_tnul_x1 hold the word of source 0. The flow is OpenROAD-flow-scripts on the ihp-sg13g2 platform, run in `build/block`. `flow/routed/README.md` describes the design, the flow settings and how a new row cell joins the block. Sign-off's routed check reads the final database and GDS that `[routed]` in `signoff/crest.toml` names.

The block's figures are listed below. They come from `make routed` on the design of commit 2e5ea58 with 6 cores, and the flow's time is that of its stage line.

| figure | value |
|---|---|
| crest cells | 36 (16 crt_ce2_x1, 16 crt_rdz_x2, 4 crt_tnul_x1), 1560.4 um² |
| kit cells other than fill | 147, 3307.7 um² |
| kit fill cells | 621, 2157.3 um² |
| core | 84.48 by 83.16 um, 7025.4 um² |
| utilisation | 0.693 (OpenROAD reports 4868 um², 69%) |
| crest cells upright and flipped | crt_ce2_x1 9 and 7, crt_rdz_x2 6 and 10, crt_tnul_x1 2 and 2 |
| flow CPU and wall time on 6 cores | 271.0 s CPU, 115.1 s wall |

The detailed router reached every pin of the three cells (no pin without an access point) and finished with no violation, and the GDS passes the kit's DRC in sign-off. Its LVS does not pass: the platform's power grid drops via stacks through Metal2 and Metal3 on the rails wherever a TopMetal1 stripe crosses a row, and crt_tnul_x1 routes some inner nets on its outermost Metal2 and Metal3 tracks, within reach of those stacks (section 8). `signoff/pending` holds the row.

## 11. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| `crates/geom` | shapes, cells, instances and arrays, transforms, GDS writer, rule-aware builders, gds21 read-back dump |
| `crates/sg13g2` | PDK reader, row frame, contact and pad builders |
| `crates/cells` | one generator per cell, the device grid and the track router, and the bands along the rails that Metal2 and Metal3 keep out of |
| `crates/spice` | ngspice runner and worker pool, corners and their headers, deck numbers, waveform reader |
| `crates/char` | cell models for characterisation, decks, measures, Liberty writer and reader, and the capture and swap benches |
| `crates/upset` | strike source and charge search, polarity rule, write-then-strike cases, their restarts and their judge, the paper, rails and inject benches and the strike sets |
| `crates/views` | LEF, CDL, Verilog and datasheet writers |
| `crates/crest` | the `crest` command, the spec reader and the routed block's report |
| `cells/` | schematics |
| `benches/` | the strike, restart, rails, transparent and capture decks of crt_tnul_x1, the swap deck of crt_ce2_x1, and the strike decks of the kit latch |
| `flow/routed/` | the routed block: its design, synthesis script, flow configuration and report script |
| `lef/`, `cdl/`, `lib/`, `verilog/` | committed views |
| `scripts/` | KLayout read-back dump and layout picture, read-back comparison, stage timer, column table of crt_tnul_x1, node spacing, coupling of the latch's storage nodes to its clock phases |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | command-line, read-back, datasheet, spacing, coupling, layout-picture, transparent-current and routed-block tests, with their input cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review table, datasheets, reconstruction and hardening study of crt_tnul_x1 |
