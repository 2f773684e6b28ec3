===============================
pecan-stick design review table
===============================

1 Scope
=======

This table follows each finding of the design review of the architecture and of the review of the block flow, numbered as there, findings 15 to 19 of the review of the block sign-off, and one case of a second review of the plan. It gives the state at the release step that signs the lag off as a block with signoff/lag.toml.

2 Findings
==========

The table below gives, for each finding, the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding that no test covers yet names the rows of signoff/pending that hold it.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 1
     - Spare cells with tied inputs and open outputs are removed by Yosys and by the floorplan's eliminate_dead_logic, so the routed block lacks row cells.
     - high
     - Each spare output drives a block port of its own. A test requires an instance of every row cell in the synthesised and in the final netlist.
     - blocks/lag/lag_top.v gives each of the twelve row cells with signal pins other than the register one spare, whose output drives a port of its own and whose inputs are tied by one of two separate pecan_hv_tielo cells, and the lag's own registers are pecan_hv_dffr_1. tests/test_lag_spares.py synthesises lag_top with Yosys (blocks/lag/synth.ys) on the typical Liberty and finds every spare by its instance name and cell, and a crafted netlist that lacks any one spare fails. tests/test_lag_block.py finds every spare likewise in the flow's synthesised netlist, 1_2_yosys.v, and in its final netlist, 6_final.v, after ``make block``. signoff's routed item passes with an instance of every row cell.
   * - 2
     - The bench cells pecan_hv_ring11 and pecan_hv_div2 are judged as row cells once listed for extraction, and drawn alone they break pSD.c at their open ends.
     - high
     - Both get ``[[cell]]`` entries with ``row = false``, a bench and a reason. Both are drawn with pecan_hv_tap_1 at each end, and their return wires may use Metal3 on horizontal tracks.
     - pecan/assembly.py draws both cells from their Hdl21 modules and cells/CELL.row, and tests/test_assembly.py checks the taps at both ends, the Metal3 return wire and the spacing, width and area of the bench wiring. In the ``make test`` run, signoff's drc finds no violation in either cell, lvs matches 24 and 31 devices, the logic check takes each cell's bench (pecan_hv_ring11/bench and pecan_hv_div2/bench pass), liberty notes both as cells without Liberty, and routed passes without them. The four spec rows pass and have left signoff/pending.
   * - 3
     - Contacted gate columns lie 0.38 um apart, above Gat.b1 and Gat.b, so a lowered poly spacing can leave every layout unchanged and the poly_space fault goes uncaught.
     - high
     - The fault lowers the poly spacing that a built cell draws at its minimum and comes with that cell. The drawing reads the committed rule table, the fault's build redraws the GDS, and a unit test shows that the patched table changes that cell's layout.
     - The poly_space fault, tests/faults/poly_space.patch with its ``[[fault]]`` in signoff/pecan.toml. It lowers Gat.b, which pecan_hv_xor2_1 draws at its minimum between the halves of its two split gates, and its build (``make gds``) redraws only the layouts. signoff's faults item passes when drc of pecan_hv_xor2_1 fails on the patched copy. tests/test_layout.py applies the patch to a copy of the rule table and shows that the XOR2's poly moves and breaks the kit's Gat.b.
   * - 4
     - The platform's config.mk, read after the block's, sets PLACE_SITE, the tie cells, MIN_BUF_CELL_AND_PORTS and ABC_DRIVER_CELL with a plain assignment and so replaces the block's values.
     - high
     - blocks/lag/config.mk writes these variables as ``override export``, and a test prints each with ``make print-VARIABLE``.
     - blocks/lag/config.mk writes the five variables as ``override export``. tests/test_lag_block.py runs ``make print-VARIABLE`` in blocks/lag (blocks/lag/settings.py) for these and every other variable the block replaces, and a copy of config.mk in which any one of the five is a plain ``export`` fails with the platform's value.
   * - 5
     - With 5 x 5 constraint tables and 12-step bisections the flip-flop needs about 1,900 transients a corner, which takes CI past its 60 minutes on 2 cores.
     - high
     - Constraint tables are 3 x 3, and each bisection starts from its neighbour's result within a 64 ps bracket of six steps. The poly_space fault redraws only the GDS and never characterises. The 2-core time is measured once the flip-flop exists.
     - pecan/characterise.py builds the 3 x 3 tables so, and tests/test_characterise.py counts 14 runs for the first entry and 8 for each other. doc/datasheet.rst section 4 gives the time of both corners with eight and with two workers.
   * - 6
     - A gate at the side margin followed by a contact column puts PMOS Activ 0.11 um from the side, so pSD.c fails against an end cap whose PMOS band holds an n+ tie, and pSD.d fails likewise on the NMOS side.
     - medium
     - pecan_hv_tap_1 carries pSD one pSD.a wide along both sides of its PMOS band and keeps the pSD of its p+ tie 0.31 um inside its sides. A neighbour's edge Activ, at least Act.b / 2 from its side, then meets pSD.c and pSD.d.
     - The drc and abutment items of signoff for pecan_hv_inv_1, pecan_hv_nand2_1, pecan_hv_xor2_1, pecan_hv_dffr_1 and pecan_hv_tap_1, run by ``make test``.
   * - 7
     - Reset leaves the sample registers holding the code of state (0, 0), so count_00 reads 1 after the first clock edge where equation 2.4 of *Components for wide bandwidth signal processing in radio astronomy* (Chapter 2.1.1) gives 0.
     - medium
     - A valid flag, cleared by rst_n and set by the first clock edge, gates all nine counter enables. The testbench starts a stream with no zero sample straight after reset.
     - blocks/lag/lag.v holds the valid flag. The testbench blocks/lag/lag_tb.sv compares all nine counters at every falling clock edge with its own model of tests/cases/lag_states.csv, and each of its runs starts every release of reset with x = y = +1, so a false (0, 0) count shows in count_00. signoff's bench and gatesim checks run it on the RTL, the synthesised netlist and the final netlist. The lag_state fault, which swaps two counter enables, is caught by the bench in signoff/lag.toml.
   * - 8
     - The reset flip-flop's 16 gate columns and two diffusion breaks give a floor of 31 sites before routing, above the 30 sites first booked.
     - medium
     - 34 sites are booked. The locked area bound of the specification is unchanged.
     - pecan_hv_dffr_1 is drawn in 32 sites, 77.41 um2 at its outline, with 15 gate columns and two diffusion breaks. tests/test_layout.py requires it to fit the 34 booked sites, ``make area`` judges its LEF SIZE against the area row. signoff's spec item dffr_1_area passes as well, although it measures the GDS bounding box with the 0.42 um markers, 95.26 um2 against 96.77.
   * - 9
     - A 0.16 um wire on track 1 or 11 lies 0.12 um from a 0.44 um rail, closer than M1.b and M1.e allow.
     - low
     - Cells use Metal1 tracks 2 to 10 only, and the gate channel's track is k = 5 (y = 2.10 um) on the 0.42 um grid. The stick parser refuses a wire on track 1 or 11.
     - tests/test_stick.py, in which a wire on track 1 or 11 is refused.
   * - 10
     - The kit's sg13g2_tech_default.json holds a text entry and counts, so a builder that tables every entry as a length stops on a clean kit or records counts as lengths.
     - low
     - The builder reads an explicit list of the rules it uses and stops only on those, naming the rule.
     - tests/test_rules.py, which runs the builder on the kit's real JSON and shows that a missing deck, a missing listed rule and a garbled value each stop the build with the rule's name.
   * - 11
     - With rst_n released asynchronously, registers at different depths of the reset buffer tree leave reset on different clock edges, so the valid flag can leave reset before a sample register and count_00 takes a false count that a zero-delay RTL testbench cannot show.
     - high
     - A two-flop synchroniser, rst_meta_n and rst_sync_n, is cleared by rst_n and released on the clock, and rst_sync_n is the only reset of every other register. blocks/lag/lag.sdc bounds rst_n into the two synchroniser registers by set_max_delay -ignore_clock_latency of one period with set_false_path -hold, so the recovery and removal of every other register are timed.
     - The synchroniser in blocks/lag/lag.v and its bound in blocks/lag/lag.sdc. signoff's constrained and exceptions checks pass on that bound in ``signoff run signoff/lag.toml``, and its slack check times recovery and removal at tt, ss and ff. In the ``make test`` run at commit c551d33 rst_n reaches the synchroniser with 1.105 ns to spare of its bound at ss. Behind rst_sync_n, the least recovery slack is 1.532 ns at ss, into core.count_p0[6], and the least removal slack is 0.427 ns at ff, into core.x_sign_q. The testbench's runs release rst_n at five offsets inside the cycle and assert it again one, two and three edges after a release, and its model follows the synchroniser's two-edge latency. signoff's gatesim check runs them on the final netlist.
   * - 12
     - The tap cell is placed after synthesis and the fill cells after detailed routing, and 6_final.v leaves out physical-only cells, so a test that requires every row cell in both netlists fails on every run.
     - medium
     - Spares exist only for cells with signal pins, and the test finds the tap and fill cells in 6_final.odb.
     - blocks/lag/lag_top.v holds spares only of the seven cells with signal pins. tests/test_lag_block.py finds pecan_hv_tap_1, pecan_hv_fill_1 and pecan_hv_fill_2 in 6_final.def, which the flow writes from 6_final.odb, and shows that 6_final.v holds none of them. A crafted DEF that lacks any one of the three fails.
   * - 13
     - A lag bench that adds the slack instead of subtracting it, or slips MHz against GHz, still passes a 10 % comparison of one path's delay, and with port delays given as shares of the period 1 / (period - slack) is not the right formula.
     - medium
     - Port delays are given in ns. The clock period is judged by signoff's timing check, and the fmax goals come from its slack figures. The path simulation compares every stage's arrival rather than the path's end alone.
     - blocks/lag/lag.sdc gives every port delay in ns, and signoff/lag.limits.toml computes lag_fmax_ss_mhz and lag_fmax_tt_mhz as 1000 / (period - setup slack) from signoff's setup_slack figures of each corner. The project's own fmax bench and its judge are retired. ``make lag-path`` (benches/lag/path.py, run in ``make test``) simulates the worst path of group clk and the worst register-launched path of signoff's typical timing report in ngspice, and requires every stage's arrival to lie within 10 % of signoff's, divided by the late derate, so that rise and fall errors that cancel over the path still show. tests/test_lag_path.py shows a stage just past 10 % failing, and a stage of the wrong sense failing.
   * - 14
     - Timing-driven global placement calls remove_buffers, which deletes the spare pecan_hv_buf_1 between a tie cell and a port, while a test that looks for the cell alone still passes on the buffers that the flow inserts.
     - low
     - A step script marks the spares dont_touch before global placement, and the test looks for each spare by its instance name.
     - blocks/lag/spares.tcl, the flow's PRE_FLOORPLAN_TCL, marks the fourteen spare instances, the two input ties among them, dont_touch before the floorplan's tie repair and buffer removal and before global placement. The spares have fixed instance names, spare_inv_1 to spare_tielo, and tests/test_lag_spares.py and tests/test_lag_block.py find each by name and cell, never by cell alone, in the synthesised and the final netlist. spare_buf_1 is in 6_final.v, driving its own port.
   * - 15
     - The kit's Magic rules extract the antenna diode dantenna only from n+ Activ outside ThickGateOx, and the row template covers every cell with ThickGateOx, so a diode drawn in the row extracts as no device.
     - high
     - No diode is drawn in this release. The LEF gives ANTENNAMODEL OXIDE1 with ANTENNAGATEAREA on every input pin and ANTENNADIFFAREA on every output pin, measured on the layout, so that check_antennas can judge every gate, and antenna repair stays off.
     - pecan/lef.py follows each pin's net on the drawn layout and writes its gate and diffusion areas. tests/test_lef.py checks inv_1's A against 2.00 x 0.45 + 1.08 x 0.45 = 1.386 um2 by hand (the LEF gives 1.3860), inv_4's A against its four fingers (5.5440), every other input against the W x L sum of its module, inv_1's Y against its drawn drain columns (1.0472), and refuses a layout whose gate poly misses the pin's net or whose drain contacts are gone. In the ``make test`` run at commit 0642f9a the flow's route step ran check_antennas on this data and found no net or pin violation. In the ``make test`` run at commit c551d33 signoff's antenna check on the routed block found no net that breaks an antenna rule.
   * - 16
     - spare_dffr_1 has CLK, D and RESET_B on the tie net, so the block's constrained check finds an unclocked register pin and an unconstrained endpoint.
     - high
     - lag_top keeps spares only for the cells other than the register, whose 81 instances in the lag use it anyway.
     - blocks/lag/lag_top.v has no spare register. tests/test_lag_spares.py holds the spare list free of pecan_hv_dffr_1 and counts exactly the lag's 81 registers in the synthesised netlist. In the ``make test`` run at commit 0642f9a signoff's routed item found every row cell, pecan_hv_dffr_1 among them, in the routed block.
   * - 17
     - Sixteen row cells give 528 side-by-side junctions, above the 500 that a run outside a release lays, so the check no longer joins every pair in every flip.
     - low
     - None is needed for sign-off, as a release run lays up to 5,000 junctions. The datasheet says which junctions a CI run lays.
     - doc/datasheet.rst, section 1, gives the junctions of the ``make test`` run from signoff's abutment notes: 500 of 528 side by side in 27 rows, and above and below each cell with itself and a sample of the others.
   * - 18
     - The 2-core column of the CI budget summed to 60.5 minutes, and the library run grows with a third corner and six more cells.
     - medium
     - The budget is restated, and each release step that adds a corner or cells times ``make test`` on a clean clone with 8 and with 2 cores.
     - With the block's sign-off in ``make test``, ``.ci/run`` on a clean clone with HOME an empty folder and CI=true printed 984 s on 8 cores at commit c551d33 and 2171 s held to two cores by ``taskset -c 0,1`` at commit 3f02a5e, of which characterisation took 307 s and 1166 s. Before the block's sign-off, at commit 0642f9a, the runs printed 642 s and 1585 s. doc/datasheet.rst, sections 4 and 7, gives both runs.
   * - 19
     - ``make test`` ran only signoff/pecan.toml, so a failing signoff/lag.toml would never fail a landing.
     - high
     - ``make test`` runs ``signoff run`` on signoff/pecan.toml and then on signoff/lag.toml, and fails when either fails.
     - The Makefile's test target ends with signoff-block, ``signoff run signoff/lag.toml``, after signoff-library, and make stops with an error when either run exits non-zero. In the ``make test`` run of ``.ci/run`` at commit c551d33 the last line of the library's run was SIGNOFF OPEN, with only the 'tool:' area rows of signoff/pending failing, and the last line of the block's run was SIGNOFF PASS.
   * - Second review, 1
     - In a constraint table, a bisection within a 64 ps bracket can miss the true setup or hold limit and still return a value, because its six halvings never test the bracket's ends.
     - high
     - The characteriser simulates both ends of every starting bracket and widens the bracket until one end passes and the other fails. If no such bracket is found within the step limit, the build stops.
     - tests/test_characterise.py: a limit below the bracket and one above it are both found after the bracket widens, a bisection one run past its step limit stops, and a check that passes at the low end and fails at the high end stops.
