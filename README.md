# pecan-stick

## 1 Design

pecan-stick is a 3.3 V standard-cell library for the IHP SG13G2 process, together with the Python generator that draws it. Every transistor is a thick-oxide device (sg13_hv_nmos, sg13_hv_pmos) with a 0.45 um gate. The library serves the digital logic of a radio-astronomy correlator front end, which sits between the samplers and the multiply-and-count lags. Its users are the designers who synthesise, place and route that logic with OpenROAD-flow-scripts.

Each cell is written twice. An Hdl21 module gives the devices, their sizes and their nets. A stick diagram gives the order of the devices along the row, the Metal1 wiring between them and the pins, but no device widths. The generator matches every gate of the stick diagram to one device of the module, places the columns on the row template, compacts them with the spacings of the rule table and writes the layout with klayout.db. A device with no match, or with more than one, stops the build.

The generator reads the four inputs in the table below.

| Input | File | Gives |
|---|---|---|
| Hdl21 module | cells/CELL.py | devices, sizes and nets, netlisted with ihp-hdl21 |
| Stick diagram | cells/CELL.stick | device order, Metal1 wires, Metal2 jumpers and pins on named tracks |
| Rule table | rules/sg13g2.tsv | every width, space, enclosure, extension and area that the drawing uses |
| Row template | template/pecan_hv.toml | site, tracks, rail width, band widths and side margin |

A stick diagram holds the lines in the table below. Each device row has one entry for every column, and entries are separated by spaces.

| Line | Form | Meaning |
|---|---|---|
| pmos, nmos | entries `NET`, `[NET]`, `~NET`, `\|`, `tie` | a contact, a gate, uncontacted diffusion between two gates, a diffusion break, a well tie |
| wire | `wire NET TRACK FIRST LAST` | Metal1 on a horizontal track from one column to a later one, with a stub from each end column's own metal (contact strip, gate contact or split-gate head) |
| jumper | `jumper NET COLUMN TRACK TRACK [TRACK ...]` | Metal2 on the vertical track nearest the column, joining the net's Metal1 on two or more horizontal tracks, listed from the lowest up |
| pin | `pin NET TRACK` | the net's pin, with a Via1 landing on a crossing of a vertical and a horizontal track whose Metal2 above is free of jumpers |
| sites | `sites N` | the cell's width, a whole number of sites of at least 1, given at most once |

Without a sites line the cell is as many sites wide as its columns need, and the columns are centred in it. A sites line fixes the width at N sites, the columns are centred in that width, and a diagram whose columns need more sites stops the build. A cell with no device has empty pmos and nmos rows and a sites line, and its layout holds the row template alone, N sites wide. A diagram with no columns and no sites line stops the build.

A gate column whose two entries name different nets is a split gate. Its poly is cut in the channel, and each half has its own contact, the NMOS half's to the left of the column and the PMOS half's to the right, Gat.b apart. The compactor puts a split gate on a site boundary, so that both contacts lie on vertical tracks. A wire that crosses a contact column of another net in a device band removes the contacts of that column on the channel side of the wire, so that a supply contact keeps its path to the rail. A wire that would leave a column no contact stops the build. Metal2 appears only in jumpers, and the LEF lists it as an obstruction. A column that carries one net in both bands is joined across the channel unless it holds a jumper of that net, which then joins the two bands through Metal2 and leaves the channel free, or unless another net's wire runs along the channel track over it. Wires of its own net in each band then join it to a column of that net that does cross, as in the middle output column of pecan_hv_inv_4. A wire that ends at such a column is joined to the column's metal on its own side of the channel when nothing lies between, and otherwise meets one of the jumper's landings on its track. A Via1 landing covers a contact strip that it reaches across its whole width and is stretched along its track until its Metal1 meets the least area M1.d. Where no landing fits without leaving a notch under M1.b beside metal of its own net, such as a gate contact on the same track, the landing is stretched over the gap to that metal. The generator measures Metal1 spacings corner to corner, as the kit's deck does. A device narrower than its band sits against the channel. Its diffusion steps down Gat.d beyond its poly, and a contact beside it moves out until the step keeps Cnt.c from the contact.

Two bench cells, pecan_hv_ring11 and pecan_hv_div2, are assembled from library cells instead of being drawn from a stick diagram. Their Hdl21 module instantiates library cells, and a placement file, cells/CELL.row, gives the order of the cells along one row, with pecan_hv_tap_1 at each end. pecan/assembly.py places the library layouts side by side as instances and joins each signal net with one Metal3 wire on a horizontal track. Every pin of the net reaches that wire by a Metal2 wire on the pin's vertical track, with a Via1 on the pin's landing and a Via2 under the Metal3. A Metal2 wire shorter than the least area Mn.d is stretched at both ends. Each net takes the free track nearest its pins, unless a track line holds it to one. A track is passed over if its Metal3 would come within Mn.b of another net's, or if a Metal2 wire would come within Mn.b of a jumper of a library cell or of another net's Metal2. A net with no such track stops the build, as do two pins on one vertical track. The ports get Metal3 pins, every routed net is labelled on Metal3 in the top cell, so that a bench can reach it, and VDD and VSS are labelled on the rails. A placement file holds the lines in the table below.

| Line | Form | Meaning |
|---|---|---|
| cells | `cells NAME [NAME ...]` | instances of the module, and library cells with no signal pin such as pecan_hv_tap_1, from left to right. Further cells lines continue the row |
| track | `track NET TRACK` | the Metal3 track of a signal net, one of tracks 2 to 10 |

The generator builds the rule table from the kit's KLayout DRC deck, from an explicit list of the rules it uses. Each line holds a rule's name, value in um, kind and the deck file and line it came from. No rule value is typed anywhere else, and the drawing reads the committed table, never the deck.

The row template fixes the row for every cell, so that any two cells abut in any flip. The site is pecan_hv_site, 0.48 um by 5.04 um, with twelve horizontal tracks at a 0.42 um pitch. Metal1 rails 0.44 um wide run along the VSS and VDD edges over contacted p+ and n+ tie stripes, so every cell ties its wells. Cells route on Metal1 tracks 2 to 10, and the stick parser refuses a wire on track 1 or 11, which lie too close to the rails. Rows alternate between N and FS and share a rail with each neighbour.

## 2 Folders

The repository is arranged as in the table below.

| Folder | Contents |
|---|---|
| pecan/ | the generator: rule table, template, stick parser, compactor, drawing, bench cell assembly, LEF and Verilog writers, Liberty reader, structural netlist reader, characteriser, Liberty writer, datasheet cell table and the Liberty speed estimate |
| cells/ | one Hdl21 module and one stick diagram for each library cell, and one Hdl21 module and one placement file for each bench cell |
| template/ | the row template's design choices |
| rules/ | the generated rule table |
| spice/, lef/, verilog/ | committed views |
| lib/ | Liberty files of the three corners |
| blocks/lag/ | RTL, testbench, SDC and flow configuration of the demonstration block, and in blocks/lag/kit/ the flow configuration of its kit comparison, which shares the block's repair and clock tree settings, blocks/lag/repair.mk |
| benches/ | the ring and divider decks, ring.sp and div2.sp, which signoff runs, the lag's path simulation in benches/lag/, and pre-layout sizing decks in benches/sizing/ |
| signoff/ | pecan.toml with the locked pecan.limits.toml, lag.toml with the locked lag.limits.toml, lag_kit.toml with lag_kit.limits.toml for the kit comparison, and pending |
| designs/ | the design files of the lag, lag.json, and of its kit comparison, lag_kit.json |
| runs/ | signoff.csv, the recorded main figures of the block sign-offs |
| tests/ | unit tests, with tests/cases/ for inputs written here, tests/fixtures/ for files taken from elsewhere and tests/faults/ for fault patches |
| doc/ | datasheet and design review table |
| .ci/ | the CI script, run |

## 3 Building and testing

The make targets are listed in the table below. `make` and `make test` each set up what they need on a fresh machine, the project's virtual environment included. The first run creates .venv with python3 -m venv and installs hdl21, ihp-hdl21, klayout, numpy and pytest from PyPI at the versions pinned in requirements.txt.

| Command | Action |
|---|---|
| `make` | builds every view into build/: rule table, GDS, SPICE netlists, LEF and Verilog, the last with the timing of lib/pecan_hv_tt_3p30V_25C.lib, then extracts the cells, characterises the three corners into build/lib and writes the datasheet's cell table |
| `make test` | builds everything, places and routes the lag block, runs the lag's path simulation and the unit tests, then `signoff run signoff/pecan.toml` and the toggle-rate comparison on that run's report, and ends with `signoff run signoff/lag.toml` |
| `make extract` | extracts every cell with `signoff extract` into build/extracted |
| `make lib` | characterises the extracted cells at tt, ss and ff with `WORKERS` ngspice processes (default: all cores) and writes build/lib |
| `make views` | characterises, copies the fresh Liberty files over the committed ones, builds every other view from them and copies those too |
| `make datasheet` | writes the datasheet's cell table, build/doc/cells_table.rst, from the three Liberty files and the kit's typical, slow and fast Liberty files, with each delay from OpenSTA at 0.1 ns and 10 fF in build/datasheet |
| `make layouts` | builds the GDS, SPICE netlists and LEF without the Verilog view, which needs every cell in the committed Liberty, so that a new cell can be extracted and characterised |
| `make gds` | draws the layouts alone into build/gds, as the build of a fault does |
| `make speed` | takes ring.stage_ps and div2.fmax_mhz at tt and ss from build/signoff/pecan/report.json, written by the last `signoff run signoff/pecan.toml`, and sets each beside the Liberty estimate of pecan/speed.py in build/speed/speed_report.txt. It runs no deck. ring.freq_mhz is 1 / (22 x ring.stage_ps) and is not compared. The estimate reads the extraction of the bench cells, which the target makes with `signoff extract`, and of the library cells, which `make` leaves in build/extracted. It fails if a figure lies more than 20 % from its estimate, and if the report or an extraction is missing, the report cannot be read, lacks a figure or a corner, holds a bench row that failed or could not run, or was written for other Liberty files or decks |
| `make sizing` | runs the sizing decks of benches/sizing/ at ss with the kit's .spiceinit, one for buf_1's output stage, the input stage of buf_2, buf_4 and buf_8 and the pull-up stack of nor2_1, and prints the delays and input capacitance of each candidate and the pick of the sizing rule |
| `make leaf` | runs benches/sizing/clock_leaf.sp at tt, eight pecan_hv_dffr_1 clock pins and 30 fF of wire on pecan_hv_buf_4 and on pecan_hv_buf_8, and names the smaller drive whose clock-pin slew meets 150 ps |
| `make lag-synth` | synthesises lag_top with Yosys on the typical Liberty into build/lag/lag_top.v and finds every spare in it |
| `make block` | places and routes lag_top with OpenROAD-flow-scripts into build/block, from an empty folder |
| `make lag-picture` | draws doc/lag_block.png from the last routed block with KLayout |
| `make block-kit` | places and routes the lag alone on the kit's sg13g2_stdcell cells into build/block_kit with blocks/lag/kit/config.mk, then runs `signoff run signoff/lag_kit.toml` at the kit's slow, typical and fast corners, for the datasheet's comparison. KIT_CHECKS, if set, narrows the run to those checks with --only. It is run by hand and is not part of `make test` |
| `make signoff` | runs `signoff run signoff/pecan.toml` and then `signoff run signoff/lag.toml`, and fails when either fails |
| `make lag-path` | writes the lag's timing report with `signoff run signoff/lag.toml --only timing`, simulates two of its paths in ngspice at tt, from the extracted cells and that run's typical SPEF, and compares every stage's arrival with the run's timing report within 10 % |
| `make energy` | simulates the supply energy of pecan_hv_inv_1's output edges and pecan_hv_dffr_1's reset edges in ngspice at tt, from the extracted cells, and compares each with the internal power of the typical Liberty, within 5 % or 2 fJ |
| `make clean` | removes build/ |

The unit tests include tests/test_energy.py, which runs the decks of `make energy` on the extracted cells and requires copies of the typical Liberty with an energy group's rise and fall tables exchanged, or one entry doubled, to fail. Hdl21 and ihp-hdl21 install from PyPI, so the specification's gdstk fallback is unused. The kit is ihp-sg13g2 under $PDK_ROOT. CI runs .ci/run, which stops if a machine tool or the kit is missing and otherwise calls `make test`.

## 4 Sign-off

The project relies on `signoff`, a tool installed on the machine and not held in the repository. It judges the built views against the kit and the specification, and the project writes none of its checks. signoff/pecan.toml configures the run and includes signoff/pecan.limits.toml, the specification's locked part. signoff/lag.toml signs off the lag block as a design of kind block. It includes signoff/lag.limits.toml, the block's locked specification, and reads designs/lag.json, which names the block's RTL, clock, reset, testbench and flow files. Both limits files are kept equal to the shared lock, which `signoff run` compares.

Only a last line SIGNOFF PASS of `signoff run` is signed off. Any other last line is not. `make test` runs the library's sign-off and then the block's, and fails when either fails. The toggle-rate comparison reads the library's report and runs between the two, so the library's verdict stands a few lines above the comparison and the block's verdict is the last line of the output. Open items of both stand in signoff/pending, one row each with its reason, and CI prints that file.

## 5 Committed views

The views in the table below are generated and committed. signoff's rebuilt check compares each with a fresh build in build/, so a committed view that the generator would no longer write fails the run. After a change to a cell, the template, the generator or the kit, `make views` copies the freshly built views over the committed ones, and the changed files are committed with the change.

| Committed view | Fresh build | Made from |
|---|---|---|
| rules/sg13g2.tsv | build/rules/sg13g2.tsv | the kit's KLayout DRC deck |
| spice/CELL.spice | build/spice/CELL.spice | Hdl21 module, netlisted with ihp-hdl21 |
| lef/pecan_hv.lef | build/lef/pecan_hv.lef | layouts (outline, pins, antenna areas, obstructions) and the site |
| verilog/pecan_hv.v | build/verilog/pecan_hv.v | cell functions and the typical Liberty, lib/pecan_hv_tt_3p30V_25C.lib |
| lib/pecan_hv_tt_3p30V_25C.lib, lib/pecan_hv_ss_3p00V_125C.lib, lib/pecan_hv_ff_3p60V_m40C.lib | build/lib/ | ngspice runs of pecan/characterise.py on build/extracted/CELL.spice |
| doc/cells_table.rst | build/doc/cells_table.rst | the three Liberty files, and the kit's sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_stdcell_slow_1p08V_125C.lib and sg13g2_stdcell_fast_1p32V_m40C.lib |

The LEF writer gives each macro the class in the table below. A cell whose outputs mix the two constants, or a constant with logic, stops the build.

| Class | Cells | Decided by |
|---|---|---|
| CORE WELLTAP | pecan_hv_tap_1 | a tie column in the stick diagram |
| CORE SPACER | pecan_hv_fill_1, pecan_hv_fill_2 | a stick diagram with no columns |
| CORE TIEHIGH | pecan_hv_tiehi | every output's FUNCTION is the constant 1 |
| CORE TIELOW | pecan_hv_tielo | every output's FUNCTION is the constant 0 |
| CORE | every other cell | none of the above |

Every input pin carries ANTENNAMODEL OXIDE1 and ANTENNAGATEAREA, and every output pin ANTENNADIFFAREA, in um2 to four decimals, as the kit's LEF does for check_antennas. The writer follows the pin's net from its label through GatPoly, Cont, Metal1, Via1 and Metal2, takes the net's GatPoly over Activ as the gate area and the Activ outside GatPoly that the net's contacts join as the diffusion area, and stops the build on an input that reaches no gate or an output that reaches no diffusion.

The layouts, build/gds/CELL.gds, and the extracted netlists, build/extracted/CELL.spice, are made on every build and are not committed. signoff's rebuilt check allows Liberty figures to differ by 1 % or 0.5 ps. The characteriser's method, grids and run times are given in doc/datasheet.rst.

Every cell with an input and an output has a specify block in verilog/pecan_hv.v, with values in ns from the typical Liberty. All path delays are read at one input transition and at the second load of their cell's tables, which scale with the cell's drive, all timing checks at one entry of theirs and all pulse widths at the centre of theirs. The header of the file names each transition, and each model's specify block names its load. The Liberty timing groups and attributes become the statements in the table below.

| Liberty | Verilog |
|---|---|
| combinational arc without when, positive_unate, negative_unate or non_unate | `(A +=> Y)`, `(A -=> Y)` or `(A => Y)` = (cell_rise, cell_fall) |
| combinational arcs with when | `if (!B) (A +=> X)` for each, and no unconditional path for that pair |
| rising_edge arc of Q | `(posedge CLK => (Q +: D))` = (cell_rise, cell_fall) |
| clear arc of Q | `(negedge RESET_B => (Q +: 1'b0))` = cell_fall |
| setup_rising and hold_rising of D | `$setuphold` on each edge of D, from rise_constraint and fall_constraint |
| recovery_rising and removal_rising of RESET_B | `$recrem(posedge RESET_B, posedge CLK, ...)` from rise_constraint |
| min_pulse_width of CLK and RESET_B, rise_constraint and fall_constraint | `$width` on both edges of CLK and the falling edge of RESET_B |

A missing Liberty file, cell, arc, table or width stops the build, and so does a timing group that none of these statements takes, or a cell with an input and an output but no path. pecan_hv_tiehi and pecan_hv_tielo have an output and no input, so they have no path and no specify block. Each drives its constant with `assign L_HI = 1'b1;` or `assign L_LO = 1'b0;`, and its Liberty cell must be present and hold no timing group. pecan_hv_tap_1, pecan_hv_fill_1 and pecan_hv_fill_2 have no signal pins and so no specify block. The view compiles with `iverilog -g2005 -gspecify` and with `iverilog -g2012`. Icarus applies the path delays and parses the timing checks without running them.

## 6 Tools

The project relies on the tools in the table below.

| Tool | Source | Use |
|---|---|---|
| ihp-sg13g2 PDK | machine, under $PDK_ROOT | DRC deck, device models, technology LEF |
| KLayout Python module | PyPI (klayout), in .venv | layout and GDS |
| Hdl21, ihp-hdl21 | PyPI, in .venv | schematics and netlists |
| pytest, numpy | PyPI, in .venv | tests and tables |
| ngspice 45 with the kit's OSDI models | machine | characterisation and benches |
| OpenROAD-flow-scripts, Yosys | machine, the flow under $FLOW_HOME | synthesis, placement and routing |
| OpenSTA (sta) | machine | the delays of the datasheet's cell table |
| Icarus Verilog | machine | compiling the Verilog view in the unit tests |
| Verilator | machine | the lag's testbench, within signoff and in the unit tests |
| Magic, netgen | machine | extraction and LVS within signoff |
| signoff | machine | sign-off |

## 7 Cells

The cells of this release step are listed in the table below. Further cells are listed in signoff/pending until they are built. Widths and areas are those that `make` prints in its cell summary (python -m pecan.build) and that `make area` judges against the specification's area rows.

| Cell | Function | Pins | Sites | Area |
|---|---|---|---|---|
| pecan_hv_inv_1 | Y = !A | A, Y, VDD, VSS | 3 | 7.2576 um2 |
| pecan_hv_inv_2 | Y = !A, two fingers | A, Y, VDD, VSS | 5 | 12.0960 um2 |
| pecan_hv_inv_4 | Y = !A, four fingers | A, Y, VDD, VSS | 8 | 19.3536 um2 |
| pecan_hv_nand2_1 | Y = !(A & B) | A, B, Y, VDD, VSS | 5 | 12.0960 um2 |
| pecan_hv_nor2_1 | Y = !(A \| B) | A, B, Y, VDD, VSS | 5 | 12.0960 um2 |
| pecan_hv_xor2_1 | X = A ^ B | A, B, X, VDD, VSS | 12 | 29.0304 um2 |
| pecan_hv_dffr_1 | Q = D at the rising edge of CLK, Q = 0 while RESET_B is low | CLK, D, RESET_B, Q, VDD, VSS | 32 | 77.4144 um2 |
| pecan_hv_buf_1 | X = A | A, X, VDD, VSS | 5 | 12.0960 um2 |
| pecan_hv_buf_2 | X = A, output stage of two fingers | A, X, VDD, VSS | 7 | 16.9344 um2 |
| pecan_hv_buf_4 | X = A, output stage of four fingers | A, X, VDD, VSS | 10 | 24.1920 um2 |
| pecan_hv_buf_8 | X = A, output stage of eight fingers | A, X, VDD, VSS | 19 | 45.9648 um2 |
| pecan_hv_tiehi | L_HI = 1 | L_HI, VDD, VSS | 3 | 7.2576 um2 |
| pecan_hv_tielo | L_LO = 0 | L_LO, VDD, VSS | 3 | 7.2576 um2 |
| pecan_hv_tap_1 | end cap and well tap, no signal | VDD, VSS | 2 | 4.8384 um2 |
| pecan_hv_fill_1 | fill, no signal | VDD, VSS | 1 | 2.4192 um2 |
| pecan_hv_fill_2 | fill, no signal | VDD, VSS | 2 | 4.8384 um2 |

pecan_hv_inv_2 and pecan_hv_inv_4 repeat inv_1's devices in two and four fingers, with Y at both ends and the supply columns between the gates. The gates are joined on the channel track, and the outer Y columns cross the channel. The middle Y column of inv_4 lies under the gate wire, so it is joined to the outer ones by Metal1 on track 7 in the PMOS band and track 3 in the NMOS band.

pecan_hv_nand2_1 stacks its two NMOS devices on uncontacted diffusion and joins its output on Metal1 track 3. pecan_hv_nor2_1 is its dual: the PMOS pair is stacked on uncontacted diffusion, with A at the rail, and the NMOS pair shares its drain in the middle column, whose Metal1 rises between the two gate contacts to track 7 and the PMOS drain. pecan_hv_xor2_1 is built from two input inverters and a mux of two tristate inverters, one of B and one of Bb, enabled by A and Ab through two split gates. It needs no diffusion break. Its output is joined across the bands by a Metal2 jumper, and two more jumpers carry Ab and B over Metal1 wires of other nets.

pecan_hv_dffr_1 is a master-slave flip-flop of 29 devices on 15 gate columns with two diffusion breaks. Two inverters make the clock phases ckb and ck. The master node m1 is driven by one complex gate. A clocked stack of D drives it while CLK is low, and a clocked keeper of m2 holds it while CLK is high. Each stack has an NMOS of RESET_B in series, and a PMOS of RESET_B with two fingers lifts m1 while RESET_B is low. An inverter makes m2 from m1. The slave passes m2 through a transmission gate while CLK is high and holds it with a clocked inverter of s2 while CLK is low, where s2 is a NAND of s1 and RESET_B. Q is the inverse of s2. While RESET_B is low, m1 and s2 are therefore high in either clock phase, Q is low, and no node is driven from both rails. The keeper devices of both latches are half as wide as the others, so that they load the storage nodes less, except the reset NMOS of the master's keeper. The master's two clocked stacks, the transmission gate and the slave's keeper use split gates, as each takes ck in one band and ckb in the other. Eleven Metal2 jumpers join columns across the channel or lift gate contacts to tracks above the clock wires, and the LEF lists the Metal2 as an obstruction. The Verilog model is a register with an asynchronous clear that holds Q at 0 for as long as RESET_B is low, whatever state Q starts in or is set to, and Q stays 0 after the release until the first rising edge of CLK. A tool that defines SYNTHESIS, as Yosys does, reads the falling edge of RESET_B alone as the clear, while a simulator also wakes the register whenever Q is not 0 with RESET_B low.

pecan_hv_buf_1 is the block flow's smallest buffer. It is two inverters, and its Ab wire runs on Metal1 track 8 over the VDD column between them, which keeps its supply contacts above the wire. The output stage has the widest finger of each band, 2.00 um and 1.08 um, over an input stage of 1.00 um and 0.54 um. At ss, benches/sizing/pecan_hv_buf_1.sp finds this stage the fastest of the three candidates into 16 buffer inputs and as fast as a 1.50 um and 0.81 um stage into 4, with no change in input capacitance.

pecan_hv_buf_2, pecan_hv_buf_4 and pecan_hv_buf_8 share one layout scheme. The input stage, one finger in buf_2 and buf_4 and two fingers in buf_8, shares a supply column with the output stage, whose fingers put X between each pair of gates. The gate wire of Ab runs along the channel track over every X column, so the X columns are joined by Metal1 on tracks 3 and 7 and across the channel by one Metal2 jumper. The input stage of each was chosen at ss by its deck in benches/sizing/ with the rule that doc/datasheet.rst gives. benches/sizing/clock_leaf.sp, run by `make leaf`, drives eight pecan_hv_dffr_1 clock pins and 30 fF of wire at tt from buf_4 and from buf_8, and names the clock tree's leaf buffer.

pecan_hv_tiehi and pecan_hv_tielo take their outputs from a device drain. The gate of that device is held by a diode-connected device of the other type, whose drain joins the gate pad on the channel track, so no gate of either cell meets a rail.

pecan_hv_tap_1 is placed at both ends of every row. It ties the VSS stripe to the NMOS band with a p+ tie and the VDD stripe to the PMOS band with an n+ tie, and its implants let the edge devices of a neighbouring cell meet pSD.c and pSD.d. Together with the tie stripes under the rails, the end caps meet the kit's latch-up rule LU.a by construction, so no tap is needed inside a row.

pecan_hv_fill_1 and pecan_hv_fill_2 hold no device. Each carries the row template alone, with the rails, the contacted tie stripes, the wells, the implants, ThickGateOx and DigiBnd, so that these stay continuous wherever the placer leaves a gap of one or two sites.

The two bench cells in the table below measure the library's toggle rate after extraction and are not placed in a block. signoff/pecan.toml lists each in a `[[cell]]` entry with `row = false`, no LEF or Verilog view and its bench, which stands in for the logic and arcs checks. They have no Liberty, and signoff's routed check does not look for them in the block. Their figures are given in doc/datasheet.rst, section 5.

| Cell | Contents | Pins | Sites |
|---|---|---|---|
| pecan_hv_ring11 | eleven pecan_hv_inv_1 in a ring on nets n1 to n11, and a twelfth from n1 to Y | Y, VDD, VSS | 40 |
| pecan_hv_div2 | pecan_hv_dffr_1 with D driven from Q through pecan_hv_inv_1 | CLK, RESET_B, Q, VDD, VSS | 39 |

## 8 Lag block

blocks/lag/ holds the demonstration block, one lag of a three-level correlator. Each input sample is +1, 0 or -1, carried as a sign bit and a magnitude bit, and a zero sample has magnitude 0 with either sign. The lag registers both samples and their sign-and-magnitude product, decodes the registered pair into one of nine states and advances that state's 8-bit counter, which wraps. The ports are listed in the table below.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | sample clock |
| rst_n | in | 1 | reset, asserted asynchronously while low |
| clear | in | 1 | synchronous clear of all counters |
| x_sign, x_mag, y_sign, y_mag | in | 1 each | the two samples |
| p_sign, p_mag | out | 1 each | registered product |
| count_pp, count_p0, count_pm, count_0p, count_00, count_0m, count_mp, count_m0, count_mm | out | 8 each | one counter for each state (i, j) of x and y, p for +1 and m for -1 |

rst_n clears a two-flop synchroniser, rst_meta_n and rst_sync_n, and rst_sync_n is the only reset of every other register, so that all of them leave reset on the same clock edge. A valid flag, cleared by that reset and set by the first edge after its release, gates the nine counter enables, because the sample registers leave reset holding the code of state (0, 0). Every register maps to pecan_hv_dffr_1.

The files of the block are listed in the table below.

| File | Contents |
|---|---|
| blocks/lag/lag.v | module lag |
| blocks/lag/lag_top.v | module lag_top, the lag with one spare of each row cell that has signal pins, the register aside |
| blocks/lag/lag.sdc | clock, uncertainty, derates, driving cell and load, port delays from the mean clock arrival, and the bound on rst_n |
| blocks/lag/lag_tb.sv | self-checking SystemVerilog testbench, which reads the state table and holds every output to its own model |
| blocks/lag/synth.ys, blocks/lag/spares.py | Yosys synthesis of lag_top and the search for its spares |
| tests/cases/lag_states.csv | the state of each of the 16 sample codes, written from equations 2.2 and 2.4 of *Components for wide bandwidth signal processing in radio astronomy*, Chapter 2.1.1 |

`make lag-synth` maps lag_top onto the typical Liberty with Yosys and writes its statistics to build/lag/synth_stat.txt. The run at this release step gave the cell counts in the table below, 495 cells and 11,150 um2 in all, of which the registers take 56 %. One pecan_hv_tiehi beside the spare gives the constant D of rst_meta_n and of valid.

| Cell | Count |
|---|---|
| pecan_hv_dffr_1 | 81 |
| pecan_hv_inv_1 | 72 |
| pecan_hv_inv_2, pecan_hv_inv_4 | 1 each, the spares |
| pecan_hv_nand2_1 | 146 |
| pecan_hv_nor2_1 | 174 |
| pecan_hv_xor2_1 | 11 |
| pecan_hv_buf_1, pecan_hv_buf_2, pecan_hv_buf_4, pecan_hv_buf_8 | 1 each, the spares |
| pecan_hv_tiehi | 2 |
| pecan_hv_tielo | 3 |

In lag_top each spare drives an output port of its own. The inverters and buffers have their inputs held low by spare_input_tielo, and the three two-input gates by spare_gate_tielo, so that neither tie net drives more than eight inputs. The spares are named spare_inv_1, spare_inv_2, spare_inv_4, spare_buf_1, spare_buf_2, spare_buf_4, spare_buf_8, spare_nand2_1, spare_nor2_1, spare_xor2_1, spare_tiehi and spare_tielo, and tests/test_lag_spares.py finds each by name and cell in the synthesised netlist. The register has no spare, as one with a tied clock would leave an unclocked register pin, and the lag's own 81 registers are pecan_hv_dffr_1.

The testbench, blocks/lag/lag_tb.sv, is built by Verilator and run by signoff on the RTL, on the synthesised netlist and on the final netlist. It reads tests/cases/lag_states.csv as a data file, refuses a table with a garbled line or a missing or repeated code, and keeps its own model of the counters, the product, the valid flag and the two-edge synchroniser. At every falling clock edge it compares each counter, the product and the twelve spare outputs with the model, and the first mismatch prints `BENCH FAIL` with the signal, its value and the expected one. A watchdog ends a run that exceeds 40,000 periods. Each run starts its releases of reset with x = y = +1, so a false (0, 0) count shows in count_00. The runs are listed in the table below, each named by its plusargs entry in designs/lag.json.

| Run | Stimulus |
|---|---|
| +test=states | each of the 16 codes three times in turn, both codes of every zero among them, then 640 codes in a fixed order |
| +test=wrap | each of the nine counters 300 times in turn, past its wrap, then a clear |
| +test=reset | rst_n released at five offsets inside the cycle and asserted four times mid-stream |
| +test=early_reset | rst_n asserted again one, two and three edges after a release |
| +test=clear | clear for one and for three cycles mid-stream, and held across a release up to and past the first counting edge |
| +test=workload | 20,000 random codes from seed 2101 at the clock's period, the activity of signoff's power check |

The stream's codes come from a xorshift generator of the bench's own, so a run does not depend on the simulator's generator. tests/test_lag_states.py builds the bench with Verilator and shows that the RTL passes every run, that a copy with the lag_state patch, one with a counter that steps by 2 and one with a spare's input inverted each fail with the signal named, and that a garbled, missing or reordered state table fails. The lag_state fault, tests/faults/lag_state.patch, swaps the enables of count_p0 and count_0p, and signoff's faults check requires the bench to fail on it.

## 9 Routed lag block

`make block` places and routes lag_top with the installed OpenROAD-flow-scripts on its ihp-sg13g2 platform. blocks/lag/Makefile includes the flow's Makefile with blocks/lag/config.mk as the design configuration and build/block as WORK_HOME, so a run leaves nothing under $FLOW_HOME. The flow reads lef/pecan_hv.lef, the three Liberty files of lib/ and the GDS of build/gds, and every run starts from an empty build/block. No platform file is copied into the repository. The block's configuration replaces the platform's settings as in the table below.

| Platform setting | Block's value | File |
|---|---|---|
| PLACE_SITE, TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT, MIN_BUF_CELL_AND_PORTS, ABC_DRIVER_CELL | pecan_hv_site and pecan_hv cells, as `override export`, since the platform assigns them with a plain "=" after the design's file | blocks/lag/config.mk |
| SC_LEF, LIB_FILES, GDS_FILES, FILL_CELLS, DONT_USE_CELLS | the library's views, the two fill cells and no kit cell | blocks/lag/config.mk |
| routing tracks | horizontal layers on the rows' 0.42 um tracks, vertical layers through the site centres, both counted from the core origin | blocks/lag/tracks.tcl |
| power grid | Metal1 follow-pins 0.44 um wide at the 10.08 um pitch of two rows, with the kit's TopMetal1 and TopMetal2 ring and stripes | blocks/lag/pdn.tcl |
| tap and end cells | pecan_hv_tap_1 at both ends of every row, no tap inside a row | blocks/lag/tapcell.tcl |
| PWR_NETS_VOLTAGES | VDD 3.3 | blocks/lag/config.mk |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | repair at ss and ff, with setup and hold margins of 0.05 ns, while synthesis maps on the typical Liberty | blocks/lag/config.mk, blocks/lag/repair.mk |
| CTS_BUF_LIST, CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | a clock tree of pecan_hv_buf_8 and pecan_hv_buf_4, with leaves of at most eight sinks within 60 um and buffers every 100 um toward the root | blocks/lag/config.mk, blocks/lag/repair.mk |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | no repair inside the clock tree step. The step script marks the tree built, reads the SDC again so that the port budgets follow the tree, then repairs setup and hold and places the cells again | blocks/lag/repair.mk, blocks/lag/post_cts.tcl |

The core is 154.56 um by 156.24 um, 31 rows, with its origin at 20.16 um on both axes, a multiple of the row track and of the site. blocks/lag/spares.tcl runs at the start of the floorplan step, as PRE_FLOORPLAN_TCL. It joins the spares to VDD and VSS and marks them dont_touch, so that neither the tie repair, the buffer removal nor the resizer replaces them. In a run that held the spares before the power grid's global_connect, their supply pins stayed unconnected and LVS failed, which is why the spares join the supply nets there first. The library has no antenna diode cell, so antenna repair is off.

The tests of the routed block, in tests/test_lag_block.py, are listed in the table below. They read build/block, and `make test` builds the block before the unit tests.

| Test | Passes when |
|---|---|
| flow settings | `make print-VARIABLE` in blocks/lag (blocks/lag/settings.py) gives the library's value of every replaced variable, and a copy of config.mk with any one override made a plain export fails |
| spares | blocks/lag/spares.py finds all fourteen spare instances, the two input ties among them, by name and cell in the flow's 1_2_yosys.v and 6_final.v |
| physical cells | pecan_hv_tap_1, pecan_hv_fill_1 and pecan_hv_fill_2 are placed in 6_final.def and absent from 6_final.v |

The routed block is signed off by `signoff run signoff/lag.toml`, which judges its function, logic, timing at tt, ss and ff, layout, antennas, power, IR drop, and the kit's DRC and LVS, and records lag_fmax_ss_mhz and lag_fmax_tt_mhz as goals without a bound. Its main figures stand in runs/signoff.csv, which signoff's record check compares with each run. After a change that moves them, `signoff run signoff/lag.toml --record` writes the file again, and it is committed with the change. The block's figures are given in doc/datasheet.rst, section 6.

benches/lag/path.py, run by `make lag-path`, simulates two paths of that run's typical corner again in ngspice. It reads the timing report build/signoff/lag/timing/func/tt_3p30V_25C/setup.rpt, the constraints effective.sdc beside it, the netlist that signoff timed, build/signoff/lag/layout/final.v, and the run's parasitics of the corner, build/signoff/lag/parasitics/tt_3p30V_25C.spef. The report gives no input pins, so each stage's input is the one pin of its instance on the net that the stage before drives in final.v. The two paths are listed in the table below.

| Path | Chosen as | Start of the deck |
|---|---|---|
| clk | least slack of group clk, the path that sets lag_fmax_tt_mhz | a ramp of the reported slew on the input port's net, or the clock ramp of a register |
| register | least slack of the paths that start at a register, in any group | a ramp of the reported slew on the register's CLK pin, after a first edge that stores the opposite level |

Each stage of a deck is the extracted cell, its other inputs held at the levels that pass the reported edge. Its net is the SPEF's wire capacitance, lumped, with the typical Liberty's capacitance of the pins off the path, and a net whose load differs from the report's by more than 2 % and 0.1 fF stops the bench. The arrival of every stage's output and of the endpoint, counted from the start point, must lie within 10 % of the report's divided by the late derate of effective.sdc, and every output must switch first in the reported sense. The bench prints a table of the arrivals of each path. It fails on a missing report, constraints file, netlist or SPEF, on a missing derate, on a report line it cannot read, on a report with no register-launched path and on a stage whose input is not unique.
