# crest_vote_bus: the routed block

crest_vote_bus places and routes the library's row cells beside the kit's own cells with OpenROAD-flow-scripts on the ihp-sg13g2 platform. It is where every row cell is shown to be reachable by a real router and clean in the kit's DRC and LVS, which sign-off's routed check judges.

## 1. Design

Four sources take turns on a shared 4-bit three-state bus. Each source keeps its word in two copies, loaded from two input lanes (d_a and d_b). A crt_ce2_x1 on every bit passes the bit to the bus driver only when both copies agree and keeps the last agreed value otherwise, so a word that arrives corrupted on one lane does not reach the bus. A one-hot turn register enables the four crt_rdz_x2 of one source at a time, and the bus is captured in the output register q together with the number of the source that drove it. The ports are listed below.

| port | direction | function |
|---|---|---|
| clk | input | clock, 5 ns period in `constraint.sdc` |
| rst_n | input | asynchronous reset of the turn and output registers, active low |
| load[3:0] | input | load source k from d_a and d_b at the next rising edge |
| d_a[3:0], d_b[3:0] | input | the two lanes of a source word |
| q[3:0] | output | the bus value of the last cycle |
| source[1:0] | output | the source that drove q |
| held[3:0] | output | the agreed word of source 0 at its last turn |

Four crt_tnul_x1 hold the agreed word of source 0. Their rails come from two registers of their own, rail 1 on the falling clock edge and rail 2 on the rising one, both following turn[0], so that the latches are transparent in the second half of source 0's turn. The enables are register outputs rather than a gated clock, because clock tree synthesis cannot rewire the gate pins of a dont_touch instance, and each rail has its own register so that no net to the kept pins is large enough for the resizer to buffer.

The block holds 16 crt_ce2_x1, 16 crt_rdz_x2 and 4 crt_tnul_x1. The copies, the turn and the output registers, the input multiplexers and the clock buffers are kit cells from synthesis. `tests/routed/crest_vote_bus_tb.v` runs the design with the cells' Verilog models (`make block-sim`): agreeing copies pass, a disagreeing bit keeps its last agreed value, every source reaches q in turn, and held keeps the word of source 0. It then loads random words on both lanes for 200 cycles from a fixed seed and judges q, source and held in every cycle against the vote described above, computed from what it drives, and it fails when those loads hold no swap, where copies that disagreed take each other's values at one edge. The same testbench runs on the routed netlist (`6_final.v`) with the kit's Verilog models.

## 2. Flow

`make routed` runs the block from the project's root in `build/block`, which it empties first, and prints the CPU and wall time of each stage. The steps are listed below.

| step | what it does |
|---|---|
| synthesis | `synth.tcl` in Yosys maps the registers and logic to the kit's typical Liberty and leaves the drive module as a black box |
| flow | the platform's flow from floorplan to the final GDS, with the synthesised netlist and `src/crest_vote_bus_drive.v` given as SYNTH_NETLIST_FILES |
| report | `placement.tcl` lists the placed instances, and `crest block` prints the counts, the flips of each crest cell and the utilisation |

The drivers of the bus are written structurally in `src/crest_vote_bus_drive.v`, because the flow's synthesis stops at `check -assert` on a net with more than one driver. The synthesis here runs the same check with the drive module as a black box, so every other net is still held to one driver. `keep_bus.tcl` marks the bus nets dont_touch after synthesis so that the resizer never buffers them, and `keep_cells.tcl` marks every crt_ instance dont_touch after the power grid is built. It runs after the grid because global_connect skips an instance that is already marked and would leave its supply pins open.

The cells' LEF, GDS and Liberty come from `build/` (ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS). `make_tracks.tcl` puts the vertical Metal2 and Metal4 tracks on the 0.48 um site pitch, so that a pin on the site grid meets the same track phase in every placement. Only fill cells close the rows, because the kit's decap cells break rule M1.b. The platform's files are used as installed.

`crest block` fails when a cell of the library is missing from the block, when a cell is placed only upright or only flipped, or when the utilisation (the area of the crest and kit logic cells over the core area) is below 0.60. It also compares the used area and utilisation with OpenROAD's own report_design_area in the final report's log, within the 1 um² and 1% to which that log rounds.

## 3. Adding a row cell

Every row cell of `signoff/crest.toml` must be in the block, because sign-off's routed check requires it. A new cell joins as follows.

1. Instantiate it several times in `src/crest_vote_bus.v`, or in a module added beside it, where it does something the design uses, and give each instance the `keep` attribute. A cell with a three-state output or any other net of several drivers goes into a structural module like `src/crest_vote_bus_drive.v`, which is added to `synth.tcl` (`read_verilog -lib`) and to SYNTH_NETLIST_FILES in `config.mk`.
2. Its LEF and GDS are picked up from `build/lef/crt_*.lef` and `build/gds/crt_*.gds`, and its Liberty from the library's files.
3. Extend `tests/routed/crest_vote_bus_tb.v` to the new function.
4. Run `make routed` and `signoff run signoff/crest.toml --only routed`. Where the detailed router cannot reach a pin or leaves a violation, the pin shape or its track is mended in the generator and `spec/hitcnt.toml`, never by a rule, a router setting or a blockage.
