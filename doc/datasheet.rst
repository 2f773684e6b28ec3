=====================
pecan_hv cell library
=====================

1 Design
========

pecan_hv is a 3.3 V standard-cell library for IHP SG13G2. Every transistor is a thick-oxide device, sg13_hv_nmos or sg13_hv_pmos, with a 0.45 um gate. Cells sit on the pecan_hv_site, 0.48 um wide and 5.04 um high, and abut in any flip. The cells of this release step are listed in the table below, with the widths of their devices.

.. list-table::
   :header-rows: 1
   :widths: 18 24 8 10 40

   * - Cell
     - Function
     - Sites
     - Area (um2)
     - Devices
   * - pecan_hv_inv_1
     - Y = !A
     - 3
     - 7.2576
     - PMOS 2.00 um, NMOS 1.08 um
   * - pecan_hv_inv_2
     - Y = !A
     - 5
     - 12.0960
     - Two fingers of PMOS 2.00 um and NMOS 1.08 um, 4.00 and 2.16 um in all
   * - pecan_hv_inv_4
     - Y = !A
     - 8
     - 19.3536
     - Four fingers of PMOS 2.00 um and NMOS 1.08 um, 8.00 and 4.32 um in all
   * - pecan_hv_nand2_1
     - Y = !(A & B)
     - 5
     - 12.0960
     - PMOS 2.00 um, NMOS 1.08 um, each device
   * - pecan_hv_nor2_1
     - Y = !(A | B)
     - 5
     - 12.0960
     - Series PMOS 2.00 um each, A at the rail, and parallel NMOS 1.08 um each. The pull-up stack was chosen at ss by benches/sizing/pecan_hv_nor2_1.sp (``make sizing``) from three one-finger candidates, with A switching and B low. The mean of rise and fall delay into 4 and 16 NOR2 A inputs is 372 and 1271 ps for PMOS of 1.00 um, 323 and 1108 ps for 1.50 um, and 309 and 991 ps for 2.00 um, with an input capacitance of 4.74, 5.71 and 6.69 fF. With B switching and A low the means into 16 inputs are 1251, 1085 and 966 ps, and the rule takes the same stack.
   * - pecan_hv_xor2_1
     - X = A ^ B
     - 12
     - 29.0304
     - PMOS 2.00 um, NMOS 1.08 um, each device
   * - pecan_hv_dffr_1
     - Q = D at the rising edge of CLK, Q = 0 while RESET_B is low
     - 32
     - 77.4144
     - PMOS 2.00 um, NMOS 1.08 um, with the keepers but one at half width and the master's reset PMOS at two fingers of 2.00 um
   * - pecan_hv_buf_1
     - X = A
     - 5
     - 12.0960
     - Input stage PMOS 1.00 um and NMOS 0.54 um. Output stage PMOS 2.00 um and NMOS 1.08 um, chosen at ss by benches/sizing/pecan_hv_buf_1.sp (``make sizing``) from three candidates. The mean of rise and fall delay into 4 and 16 buffer inputs is 272 and 688 ps for a 1.00 and 0.54 um stage, 250 and 526 ps for 1.50 and 0.81 um, and 249 and 458 ps for 2.00 and 1.08 um, with an input capacitance of 3.47 to 3.48 fF in each case.
   * - pecan_hv_buf_2
     - X = A
     - 7
     - 16.9344
     - Input stage PMOS 1.00 um and NMOS 0.54 um. Output stage two fingers of PMOS 2.00 um and NMOS 1.08 um. The input stage was chosen at ss by benches/sizing/pecan_hv_buf_2.sp (``make sizing``) from three one-finger candidates. The mean of rise and fall delay into 4 and 16 buffer inputs is 336 and 434 ps for a 0.70 and 0.38 um stage, 288 and 406 ps for 1.00 and 0.54 um, and 253 and 411 ps for 1.50 and 0.81 um, with an input capacitance of 2.48, 3.47 and 5.14 fF.
   * - pecan_hv_buf_4
     - X = A
     - 10
     - 24.1920
     - Input stage PMOS 2.00 um and NMOS 1.08 um. Output stage four fingers of PMOS 2.00 um and NMOS 1.08 um. The input stage was chosen at ss by benches/sizing/pecan_hv_buf_4.sp (``make sizing``) from three candidates. The mean of rise and fall delay into 4 and 16 buffer inputs is 325 and 423 ps for a 1.50 and 0.81 um stage, 285 and 400 ps for 2.00 and 1.08 um, and 234 and 433 ps for two fingers of 2.00 and 1.08 um, with an input capacitance of 5.14, 6.81 and 13.21 fF. The stick diagram draws one finger, so the two-finger stage is a comparison only.
   * - pecan_hv_buf_8
     - X = A
     - 19
     - 45.9648
     - Input stage two fingers of PMOS 2.00 um and NMOS 1.08 um. Output stage eight fingers of the same devices. The input stage was chosen at ss by benches/sizing/pecan_hv_buf_8.sp (``make sizing``) from one, two and four fingers. The mean of rise and fall delay into 4 and 16 buffer inputs is 407 and 488 ps for one finger, 278 and 390 ps for two and 231 and 427 ps for four, with an input capacitance of 6.81, 13.21 and 26.02 fF. The stick diagram draws two fingers, so the other counts are comparisons only.
   * - pecan_hv_tiehi
     - L_HI = 1
     - 3
     - 7.2576
     - PMOS 1.00 um driving L_HI, gate held low by a diode-connected NMOS of 0.54 um
   * - pecan_hv_tielo
     - L_LO = 0
     - 3
     - 7.2576
     - NMOS 0.54 um driving L_LO, gate held high by a diode-connected PMOS of 1.00 um
   * - pecan_hv_tap_1
     - end cap and well tap, no signal
     - 2
     - 4.8384
     - no device
   * - pecan_hv_fill_1
     - fill, no signal
     - 1
     - 2.4192
     - no device
   * - pecan_hv_fill_2
     - fill, no signal
     - 2
     - 4.8384
     - no device

The sized stages of pecan_hv_nor2_1 and the buffers were chosen before layout, with the schematic devices at ss. Each deck in benches/sizing/ declares the stage that it varies, drives the cell's input with a 0.1 ns ramp from 20 % to 80 % and loads the output with 4 and 16 inputs of the same cell. The stage taken is the candidate of least mean delay into 16 loads, unless a smaller stage lies within 3 % of that mean, in which case the smaller stage is taken for its lower input capacitance. In every deck the rule takes the stage that the cell holds.

Any two row cells abut in any flip. signoff's abutment check lays the row cells side by side in rows of 5.04 um and runs the kit's DRC deck on the array. Sixteen row cells give 528 side-by-side junctions of every pair in every flip. A run outside a release lays at most 500 of them, so the ``make test`` run laid 500 of the 528 in 27 rows and found no violation, and signoff's report does not name the 28 that it left out. Above and below, each cell meets itself and a sample of the others. A release run lays up to 5,000 junctions and so joins every pair.

2 Characterisation
==================

2.1 Corners
-----------

The library is characterised at the three corners in the table below, which signoff/pecan.limits.toml defines. Each uses the kit's cornerMOShv section of the same name, and the Liberty file is named after the corner. The slow corner bounds setup and recovery in a block, and the fast corner bounds hold and removal.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model section
     - VDD
     - Temperature
     - Liberty file
   * - tt
     - mos_tt
     - 3.3 V
     - 25 C
     - lib/pecan_hv_tt_3p30V_25C.lib
   * - ss
     - mos_ss
     - 3.0 V
     - 125 C
     - lib/pecan_hv_ss_3p00V_125C.lib
   * - ff
     - mos_ff
     - 3.6 V
     - -40 C
     - lib/pecan_hv_ff_3p60V_m40C.lib

Every Liberty file sets default_max_fanout to 8 and default_fanout_load to 1 in its header, as the kit's own Liberty files do, so that a block built from this library is held to the same fanout bound as one built from the kit's cells. The Verilog view takes its delays from the tt file alone.

2.2 Method
----------

pecan/characterise.py runs ngspice on build/extracted/CELL.spice, the netlist that ``signoff extract`` writes, with the model lines that signoff uses. Each worker keeps one ngspice process in pipe mode in its own folder under build/characterise, with num_threads = 1, and sends it one alter, tran and meas sequence per run. Inputs are straight ramps, and a ramp whose 20 % to 80 % time is the table's transition runs from rail to rail in that time over 0.6. Delays are taken at 50 % of VDD and transitions between 20 % and 80 %. The largest time step is 10 ps in table runs and 20 ps in bisections. In the table runs that move an output, those of the gates and the register's clock to Q and clear tables, the step shrinks in proportion to the load below the cell's second load, to no less than 1 ps, as a strong cell on 2 fF switches in about 30 ps and a 10 ps step put 2.4 ps on pecan_hv_inv_2's rise transition there. A run whose output has not settled within 2 % of its rail before the next edge stops the characterisation.

The table indices are listed below. Every load but the smallest scales with the drive strength in the cell's name, so that pecan_hv_buf_8's table runs from 0.002 pF through 0.048 pF to 0.64 pF and still covers a short net.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - input transition, delay and energy tables
     - 0.03, 0.1, 0.3, 0.8, 2.0 ns
   * - output load at drive 1
     - 0.002, 0.006, 0.015, 0.035, 0.08 pF
   * - constrained and related transition, constraint and pulse-width tables
     - 0.03, 0.3, 2.0 ns

2.3 Combinational cells
-----------------------

Each input that can move an output is driven up and down in every side state of the other inputs that lets it do so. Each run gives the delay, transition and internal energy of both output edges. Where all side states of an input give one sense, the cell has one arc, and each table entry is the slowest of those states. Where the sense depends on the side state, as in the XOR, each state has its own arc with a when condition, and an arc without one is non_unate and takes the slowest entry of all states. Internal energy is the energy drawn from VDD in the edge's window, less the leakage over that window and, for a rising output, less the load's C x VDD squared. An output's rise thus carries the supply energy of the edge less the load's share and its fall the raw supply energy, so that the two add up to the energy of a cycle less C x VDD squared, and a fall entry can be slightly negative where the input's edge couples charge back into VDD. An input edge that moves no output gives the input pin's own internal energy in that state, with no load energy taken off. Pin capacitance is the charge that the input source delivers over one edge divided by VDD, at the centre of the table, and the larger of all side states is kept.

2.4 Flip-flop
-------------

pecan_hv_dffr_1 has the timing arcs and checks in the table below. Each check is the least time at which the flip-flop captures the new state with a clock to Q delay at most 1.1 times the delay with the data settled long before, crosses 50 % once and ends within 10 % of its rail. Removal is the least time after the clock edge at which RESET_B can rise while Q stays below 10 % of VDD. A pulse width is the least width, 50 % to 50 %, after which the flip-flop holds its new state under the same conditions.

.. list-table::
   :header-rows: 1

   * - Arc or check
     - Liberty timing group
     - Table
   * - CLK to Q, rise and fall
     - rising_edge
     - 5 x 5, clock transition by load
   * - RESET_B to Q, fall
     - clear, slowest of the four states of CLK and D
     - 5 x 5, RESET_B transition by load
   * - setup and hold of D, each edge
     - setup_rising, hold_rising
     - 3 x 3, D transition by CLK transition
   * - recovery and removal of RESET_B
     - recovery_rising, removal_rising
     - 3 x 3, RESET_B transition by CLK transition
   * - CLK high and low, RESET_B low
     - min_pulse_width
     - 3 entries, own transition

Each check is found by bisection to 1 ps. The first entry of a table starts from a bracket of 4 ns, and every other entry from a 64 ps bracket around its neighbour's result. Both ends of every starting bracket are simulated. If both pass, the bracket moves down, and if both fail, it moves up, doubling its width each time, until one end passes and the other fails. A bisection that needs more than 24 runs stops the characterisation.

The flip-flop's internal energy groups are listed in the table below. An input edge that leaves Q where it is goes to the input pin's own group, and an edge that moves Q goes to a group of Q with the related pin that moved it. A clear draws an energy that depends on the levels of CLK and D, most with CLK low and D high, where the transparent master holds D against the clear. The clear and RESET_B groups therefore have one group for each state of CLK and D, with a when condition.

.. list-table::
   :header-rows: 1

   * - Pin and group
     - Edges
     - Table
   * - Q, related_pin CLK
     - Q rising and falling on a clock edge
     - 5 x 5, clock transition by load
   * - Q, related_pin RESET_B, when each state of CLK and D
     - Q cleared from 1 by RESET_B falling
     - 5 x 5, RESET_B transition by load
   * - CLK, when RESET_B&D&Q and RESET_B&!D&!Q
     - both clock edges with Q held
     - 5 entries, own transition
   * - D, when RESET_B&!CLK&!Q
     - both data edges with the clock low
     - 5 entries, own transition
   * - RESET_B, when !Q and each state of CLK and D
     - rise, the release after a clear, and fall, an assertion with Q low already
     - 5 entries, own transition

The reset energies at tt are given in the table below, at a RESET_B transition of 0.1 ns and, for the clear of Q, a load of 0.006 pF. They are read from lib/pecan_hv_tt_3p30V_25C.lib as ``make views`` wrote it. A reset pulse that clears Q from 1 is charged with the first and second columns of its state, and a pulse on a Q that is low already with the second and third.

.. list-table::
   :header-rows: 1

   * - CLK and D
     - Clear of Q, RESET_B falling (fJ)
     - RESET_B rising, Q low (fJ)
     - RESET_B falling, Q low (fJ)
   * - !CLK&!D
     - 297.4
     - -117.2
     - 122.1
   * - !CLK&D
     - 467.9
     - 56.6
     - 292.5
   * - CLK&!D
     - 458.9
     - -126.2
     - 131.2
   * - CLK&D
     - 458.8
     - -126.2
     - 131.2

Leakage is read in every state of CLK, D, RESET_B and the stored Q. Nodes between two off devices charge through leakage for about a millisecond, so each state is held for 10 ms and the supply current at its end is taken. A state whose current still moves by more than 5 % over the last nine tenths of that time stops the characterisation. Leakage of the combinational cells is an operating point in each input state, and a state in which an output has not settled to its rail, by the limit of section 2.2, stops the characterisation.

2.5 Tie and fill cells
----------------------

pecan_hv_tiehi and pecan_hv_tielo have no input and an output of constant function. They therefore have no arc, no internal energy and no input pin. The Liberty cell of each gives the area, the output pin with its function and maximum capacitance, and one leakage_power group without a when condition. The leakage is an operating point at the corner, and an output that has not settled to its rail there stops the characterisation.

Neither tie cell has a device that is off between the rails. The gate node of the output device is held at its rail by the diode-connected device alone, and the supply current at the operating point is of order 1e-17 A, of a sign that follows the solver's tolerances. The characteriser writes any leakage state whose supply current lies below 1e-16 A as 0 pW, and a current of more than 1e-16 A that flows back into VDD stops the characterisation. The rule holds for every cell, and every leakage state of the other cells draws far more than this limit. A unit test ramps VDD up on each extracted tie cell at tt and finds, after 1 s, the held node at its rail and the supply current within the same limit.

pecan_hv_fill_1 and pecan_hv_fill_2 are treated as pecan_hv_tap_1 is. They have no signal pin and are not simulated, and their Liberty cells give the area with dont_use and dont_touch.

2.6 Three corners
-----------------

The flip-flop's checks at the centre of their grid, 0.3 ns on both the constrained and the clock pin, and the delay of pecan_hv_inv_1 at an input transition of 0.1 ns and a load of 0.01 pF are given in the table below for each corner. They are read from the three Liberty files as ``make views`` wrote them. The inverter's figures lie between the table's 0.006 pF and 0.015 pF columns and are interpolated linearly in load, as OpenSTA does.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss
     - ff
   * - setup of D rising
     - 149
     - 232
     - 108
   * - setup of D falling
     - 96
     - 139
     - 79
   * - hold of D rising
     - -102
     - -155
     - -74
   * - hold of D falling
     - 0
     - 2
     - 0
   * - recovery of RESET_B
     - 163
     - 249
     - 128
   * - removal of RESET_B
     - -146
     - -214
     - -118
   * - pecan_hv_inv_1 cell_rise
     - 91.2
     - 122.0
     - 73.2
   * - pecan_hv_inv_1 cell_fall
     - 67.0
     - 91.4
     - 51.8

2.7 Energy against a second simulation
--------------------------------------

signoff's arcs check compares the sum of each pin's rise and fall energy with its own simulation, so an exchange of the two edges would pass it. ``make energy`` (benches/energy/energy.py) checks the edges one by one at tt outside the characteriser. Plain ngspice decks, benches/energy/pecan_hv_inv_1.sp and pecan_hv_dffr_1.sp, run on the extracted cells with 0.1 ns input edges and 10 fF on the output. Each edge's energy is the supply energy over that edge's window alone, 4 ns for the inverter and 5 ns for the register, and a window whose last nanosecond still carries 0.2 fJ fails the run. The register first captures a 1 and then takes two reset pulses with CLK and D low, the first clearing Q and the second finding Q low already. The Liberty side is read at 0.1 ns and interpolated linearly in load between the 0.006 pF and 0.015 pF points, with C x VDD squared of the 10 fF added on an output rise. Each pair must agree within 5 % of the Liberty figure or 2 fJ, whichever is larger.

The five edges are given in the table below, from ``make energy`` on the committed lib/pecan_hv_tt_3p30V_25C.lib and the extraction of ``make``.

.. list-table::
   :header-rows: 1

   * - Edge
     - Liberty group
     - ngspice (fJ)
     - Liberty (fJ)
     - Ratio
   * - pecan_hv_inv_1, Y rising
     - Y, related_pin A, rise_power, plus 108.9 fJ
     - 159.48
     - 159.61
     - 0.999
   * - pecan_hv_inv_1, Y falling
     - Y, related_pin A, fall_power
     - -11.25
     - -11.13
     - 1.011
   * - pecan_hv_dffr_1, RESET_B falling, Q cleared
     - Q, related_pin RESET_B, when !CLK&!D, fall_power
     - 298.10
     - 297.63
     - 1.002
   * - pecan_hv_dffr_1, RESET_B rising, Q low
     - RESET_B, when !CLK&!D&!Q, rise_power
     - -117.33
     - -117.22
     - 1.001
   * - pecan_hv_dffr_1, RESET_B falling, Q low
     - RESET_B, when !CLK&!D&!Q, fall_power
     - 122.19
     - 122.13
     - 1.000

tests/test_energy.py runs the same decks and also requires each compared group with its rise and fall tables exchanged, and a copy with one entry doubled, to fail. The exchange moves the inverter's figures by 61.7 fJ and 62.0 fJ and the RESET_B group's by 239.4 fJ, against bounds of 2.5 to 6.1 fJ, and the clear group, which holds a fall table alone, then has no fall table.

3 Timing and power beside the kit
=================================

.. include:: cells_table.rst

4 Characterisation time
=======================

The time to characterise the three corners is given in the table below for the thirteen cells that are simulated. Each figure is the last line that ``python -m pecan.characterise --corner tt --corner ss --corner ff`` printed in the ``make lib`` step of ``.ci/run`` on a clean clone, at commit c551d33 with eight workers and at commit 3f02a5e with two. The eight-worker run was made on this 8-core machine, and the two-worker run held to two cores by ``taskset -c 0,1``, which stands for a 2-core machine. Both runs wrote Liberty files equal to the committed ones, as signoff's rebuilt check found.

.. list-table::
   :header-rows: 1

   * - Workers
     - Cores used
     - Simulations
     - Time
   * - 8
     - 8
     - 3684
     - 307 s
   * - 2
     - 2
     - 3684
     - 1166 s

The register's clock to Q and clear tables take the finer time step of section 2.2, which at commit 0642f9a they did not. The runs there took 228 s with eight workers and 900 s with two for the same 3684 simulations. The six cells of this release step add 597 simulations to the 3087 of the ten cells before. With eight workers the flip-flop's constraint tables of the three corners, 27 bisection jobs that wait for its clock to Q tables, still set the time.

5 Toggle rate
=============

5.1 Bench cells
---------------

The library's highest toggle rate is measured on two bench cells, which the generator assembles from library cells and which no block places. Each is one row with pecan_hv_tap_1 at both ends, and its nets run on Metal3 tracks over the cells, reached from the pins by Metal2. Both cells are listed in the table below with their widths as ``make`` prints them.

.. list-table::
   :header-rows: 1
   :widths: 18 50 16 8 8

   * - Cell
     - Contents
     - Pins
     - Sites
     - Width (um)
   * - pecan_hv_ring11
     - eleven pecan_hv_inv_1 closed into a ring on nets n1 to n11, with a twelfth inverter from n1 to the output
     - Y, VDD, VSS
     - 40
     - 19.20
   * - pecan_hv_div2
     - pecan_hv_dffr_1 with D driven from Q through pecan_hv_inv_1
     - CLK, RESET_B, Q, VDD, VSS
     - 39
     - 18.72

The ring's return wire, n1, runs over the whole row and carries 4.06 fF of bench wiring beyond the cells' own metal. Every other stage net carries 0.64 to 0.67 fF, so a stage sees 0.96 fF on average. In the divider, the bench wiring adds 2.00 fF to Q, 1.02 fF to D and 0.25 fF to CLK. These figures are the wire table of ``make speed`` in build/speed/speed_report.txt, taken from signoff's extraction less each library cell's own pin wiring.

5.2 Benches
-----------

benches/ring.sp loads Y with one pecan_hv_inv_1 and starts the ring from an initial condition, n1 held low through the operating point and released at the start of the transient. It leaves out the first rising edge of Y and measures four periods from the second. It prints ring.freq_mhz and ring.stage_ps, which is 1 / (2 x 11 x ring.freq_mhz) and so includes the extra load of the output inverter on n1.

benches/div2.sp drives CLK from an ideal pulse with 20 ps ramps through pecan_hv_buf_1 and loads Q with one pecan_hv_inv_1. RESET_B rises at 1 ns and the first clock edge comes at 2 ns. A frequency passes when, over 16 clock periods, Q starts low and crosses half the supply exactly once between each pair of rising edges of the buffered clock. The deck first simulates both ends of its bracket, 100 MHz, which must pass, and 6400 MHz, which must fail, and then bisects to 1 MHz in at most 16 steps. It needs 13. A bracket end that gives the wrong result or a search that runs out of steps prints no figure and ends the run with an error. The time step is a hundredth of the clock period, as a fiftieth moved the result by 2 MHz.

5.3 Results
-----------

signoff runs both decks on its extraction of the bench cells at tt and ss and judges the specification's rows. The figures of the ``make test`` run, from build/signoff/pecan/report.json, are given in the table below with the bounds and stretch goals of signoff/pecan.limits.toml.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Measured
     - Bound
     - Stretch goal
   * - ring.stage_ps
     - tt
     - 54.76 ps
     - at most 100 ps
     - 60 ps, met
   * - ring.stage_ps
     - ss
     - 82.57 ps
     - at most 170 ps
     - none
   * - div2.fmax_mhz
     - tt
     - 1695 MHz
     - at least 1000 MHz
     - 2000 MHz, not met
   * - div2.fmax_mhz
     - ss
     - 1092 MHz
     - at least 600 MHz
     - 1200 MHz, not met

The ring runs at 830.14 MHz at tt and 550.51 MHz at ss.

5.4 Second calculation
----------------------

``make speed`` runs no deck, and takes 2.4 s, most of it the extraction of the two bench cells. The four deck runs that it replaces took 107 s on one core when benches/deck.py of commit d1d7c34 was run on the same extraction. It reads ring.stage_ps and div2.fmax_mhz at tt and ss from build/signoff/pecan/report.json, the report of signoff's run, each from the spec row of that figure and corner, and pecan/speed.py sets each figure beside an estimate from the Liberty files. ring.freq_mhz is 1 / (22 x ring.stage_ps) and so is not compared. The ring's estimate is the mean of the inverter's rise and fall delay at the load of one stage, which is the inverter's input capacitance, an eleventh share of the output inverter's and the mean bench wiring of a stage, with the input transition equal to the inverter's own output transition at that load. The divider's estimate is 1 / (clock to Q + inverter delay + setup), for Q rising and for Q falling, with the slower of the two. Its clock transition is that of pecan_hv_buf_1 driving the CLK pin from the table's fastest input edge, 30 ps. The results of the ``make test`` run, from build/speed/speed_report.txt, are given in the table below. ``make speed`` fails if any figure lies more than 20 % from its estimate. It also fails if the report lacks a figure or a corner, holds a bench row that did not pass, or was written for other Liberty files or decks than those that the estimate reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Liberty estimate
     - Measured
     - Ratio
   * - ring.stage_ps
     - tt
     - 54.22 ps
     - 54.76 ps
     - 1.010
   * - ring.stage_ps
     - ss
     - 81.76 ps
     - 82.57 ps
     - 1.010
   * - div2.fmax_mhz
     - tt
     - 1675.18 MHz
     - 1695.00 MHz
     - 1.012
   * - div2.fmax_mhz
     - ss
     - 1081.55 MHz
     - 1092.08 MHz
     - 1.010

In both divider estimates the loop with Q falling is the slower, 596.95 ps at tt and 924.60 ps at ss, of which the flip-flop's clock to Q is 382.72 ps and 577.97 ps. The Liberty setup time is taken where clock to Q has grown by 10 %, so the sum slightly overstates the loop, and the divider runs 1 % faster than its estimate.

6 Lag block
===========

The pecan_hv figures of this section come from ``make block`` and ``signoff run signoff/lag.toml --record`` at commit 179fac3, whose report is build/signoff/lag/report.json and whose main figures stand in runs/signoff.csv. The ``make test`` run of section 7 gave the same figures within the 2 % of signoff's record check. The sg13g2_stdcell figures come from ``make block-kit`` and ``signoff run signoff/lag_kit.toml --record`` at the same commit, whose report is build/signoff/lag_kit/report.json.

6.1 Design
----------

The lag block is lag_top of blocks/lag, one lag of a three-level correlator with one spare of each row cell that has signal pins, the register aside. ``make block`` places and routes it with OpenROAD-flow-scripts on the installed ihp-sg13g2 platform, with lef/pecan_hv.lef, the three Liberty files of lib/ and the GDS of build/gds. The core is 154.56 um by 156.24 um in 31 rows, with the kit's TopMetal1 and TopMetal2 ring and stripes, and pecan_hv_tap_1 closes both ends of every row. The figure below shows the routed block with Activ, GatPoly and Metal1 to TopMetal2. It is drawn by blocks/lag/picture.py (``make lag-picture``) from 6_final.gds of ``make block``.

.. figure:: lag_block.png
   :width: 100 %

   The routed lag block, 194.88 um by 196.56 um.

6.2 Constraints
---------------

blocks/lag/lag.sdc holds the constraints in the table below. The flow reads it at every step, and signoff reads the same file from the project's root. Port delays count from the mean clock arrival at the registers, which the SDC takes from /opt/signoff/sdc.tcl (at_mean_arrival). Before the clock tree is built that is the clock port itself, and afterwards a reference pin at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Constraint
     - Value
     - Reason
   * - clk period
     - 4.0 ns
     - the demultiplexed sample rate, 4 GS/s over 16
   * - Clock uncertainty, setup and hold
     - 0.2 ns and 0.05 ns
     - signoff/lag.limits.toml
   * - Timing derates, early and late, cells and nets
     - 0.95 and 1.05
     - the 5 % that signoff's sdc check requires
   * - Input delay, min and max
     - 0.1 ns and 1.0 ns from the mean clock arrival
     - the port budgets of signoff/lag.limits.toml
   * - Output delay, min and max
     - 0.0 ns and 1.0 ns from the mean clock arrival
     - the port budgets of signoff/lag.limits.toml
   * - Driving cell and output load
     - pecan_hv_buf_1, 10 fF
     - signoff/lag.limits.toml
   * - rst_n into the synchroniser
     - set_max_delay 4.0 ns -ignore_clock_latency, and set_false_path -hold
     - rst_n is asynchronous and only the two synchroniser registers take it

The flow repairs timing at ss and ff (CORNERS slow fast, with the Liberty of each) with setup and hold margins of 0.05 ns. Synthesis maps on the typical Liberty. The clock tree is built of pecan_hv_buf_8 and pecan_hv_buf_4 with leaf clusters of at most eight sinks, 60 um across, and buffers every 100 um toward the root (CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE), so that no clock net exceeds the Liberty fanout of eight. Timing is not repaired inside the clock tree step (SKIP_CTS_REPAIR_TIMING = 1). blocks/lag/post_cts.tcl instead marks the tree built, reads the SDC again so that the port budgets follow the built tree, repairs setup and hold and places the cells again. After the tree it found no setup or hold violation to repair. Antenna repair stays off, as the library has no antenna diode cell.

6.3 Cells
---------

The routed block holds the cells in the table below. The counts are those of the COMPONENTS of build/block/results/ihp-sg13g2/lag/base/6_final.def after ``make block``, as ``python3 blocks/lag/spares.py 6_final.v --def 6_final.def`` prints them. The 143 buffers are named by the flow step that inserted them, and four of them are spares. The clock tree has 25 pecan_hv_buf_8 and one pecan_hv_buf_4 as a dummy load that balances a leaf. 80 pecan_hv_buf_1 buffer the input and output ports. The resizer inserted 33 more, of all four drives, while it repaired loads, long wires and setup. No buffer repairs hold.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
   * - pecan_hv_dffr_1
     - 81
   * - pecan_hv_inv_1
     - 60
   * - pecan_hv_inv_2
     - 1
   * - pecan_hv_inv_4
     - 1
   * - pecan_hv_nand2_1
     - 91
   * - pecan_hv_nor2_1
     - 135
   * - pecan_hv_xor2_1
     - 74
   * - pecan_hv_buf_1
     - 92
   * - pecan_hv_buf_2
     - 5
   * - pecan_hv_buf_4
     - 19
   * - pecan_hv_buf_8
     - 27
   * - pecan_hv_tiehi
     - 3
   * - pecan_hv_tielo
     - 3
   * - pecan_hv_tap_1
     - 62
   * - pecan_hv_fill_1
     - 187
   * - pecan_hv_fill_2
     - 1826

6.4 Sign-off of the block
-------------------------

signoff/lag.toml signs the routed block off as a design of kind block. It reads the flow's 1_2_yosys.v, 6_final.odb and 6_final.gds, the platform's technology LEF with lef/pecan_hv.lef, the GDS of build/gds, the netlists of spice/ and the models of verilog/pecan_hv.v. The spares' constant outputs are allowed by name. The run ended ``SIGNOFF PASS lag``. Its timing checks at each corner are given in the table below, each the least slack of its kind, in ns. Recovery includes the bounded path from rst_n into the synchroniser, which is the least at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup
     - Hold
     - Recovery
     - Removal
     - Output setup
     - Output hold
   * - tt_3p30V_25C
     - 1.5028
     - 0.2147
     - 1.7730
     - 0.6071
     - 2.0776
     - 0.4309
   * - ss_3p00V_125C
     - 0.3163
     - 0.3054
     - 1.1053
     - 0.9563
     - 1.6869
     - 0.6843
   * - ff_3p60V_m40C
     - 1.8659
     - 0.1606
     - 2.1157
     - 0.4270
     - 2.2828
     - 0.2976

The other checks of the run are given in the table below with their verdicts and main figures. All of them passed.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Check
     - Figure
   * - bench
     - six runs, each ending BENCH PASS, 24,419 clock cycles compared with the model in all, 15.3 s with the Verilator build
   * - gatesim
     - every run on the synthesised and the final netlist, from three random starts and from all ones
   * - coverage, mutants
     - 100 % of 57 lines and 27 branches; 26 of 30 mutants and 20 of 20 in control logic caught
   * - equiv, rtl, structure, crossings
     - the final netlist equal to the synthesised one and to the RTL; rst_n a reset crossing into the two-stage synchroniser
   * - clocks
     - a built tree of 81 clock pins; clock-pin slew 55.2 ps at tt (at most 150 ps); clock skew 16.4 ps; the registers on port paths within 9.8 ps of the mean clock arrival at ss (at most 300 ps)
   * - electrical
     - no pin over Liberty's slew or capacitance or the fanout of 8; the largest load 62.6 fF on place204 at ff
   * - sdc, constrained, exceptions
     - derates, uncertainty and port budgets as the limits require; two exceptions, both commented, matching four endpoints
   * - antenna
     - no net breaks an antenna rule of the technology LEF
   * - power
     - 13.685 mW on the workload run at 4.0 ns and tt: internal 10.295 mW, switching 3.390 mW, leakage under 0.001 mW; of the total, the clock network 8.516 mW
   * - ir
     - 0.101 % (3.32 mV) on VDD and 0.093 % (3.07 mV) on VSS
   * - routing
     - no router violation, open or short; 14,499 um of signal wire and 3,032 vias
   * - drc, lvs
     - no marker of the kit's 862 KLayout rules; 2,667 instances, 601 nets and 95 ports matched, and each of the 13 cells used against its netlist
   * - faults
     - lag_state caught by the bench, which printed BENCH FAIL count_p0 = 1, expected 0 at cycle 17 of the states run

The clock network takes 62 % of the power, as its 25 pecan_hv_buf_8 switch every cycle at 3.3 V while the counters' data toggles far less.

6.5 Speed
---------

The speed of the lag is recorded as two goals of signoff/lag.limits.toml without a bound, lag_fmax_ss_mhz and lag_fmax_tt_mhz, each 1000 / (4.0 ns - worst setup slack of its corner) from signoff's slack figures. Recovery and removal are judged at the period but do not enter them. The figures are given in the table below beside those of the project's former fmax bench, which timed the routed block at commit 0642f9a with no derates and no clock uncertainty.

.. list-table::
   :header-rows: 1

   * - Goal
     - signoff, this step
     - Former fmax bench, 0642f9a
     - Reference
   * - lag_fmax_ss_mhz
     - 271.47 MHz
     - 281.14 MHz
     - 250 MHz, the 4.0 ns clock
   * - lag_fmax_tt_mhz
     - 400.45 MHz
     - 434.54 MHz
     - 500 MHz, the stretch figure

The ss figure meets the 4.0 ns clock with 0.316 ns to spare, on the register path from core.x_mag_q to core.count_mp[4]. The tt figure falls 20 % short of the stretch figure. At tt the limiting path starts at the input port clear, whose 1.0 ns budget and buffer tree to the 72 counter registers leave 1.503 ns of slack, while the register paths leave more. The 0.2 ns of setup uncertainty and the 5 % derates account for most of the difference from the former figures.

``make lag-path`` (benches/lag/path.py) checks signoff's path delays by a second simulation. It reads signoff's timing report of tt, build/signoff/lag/timing/func/tt_3p30V_25C/setup.rpt, the netlist and the typical SPEF that signoff timed, and simulates two paths in ngspice from the extracted cells, with each net's wire capacitance lumped. Each stage's arrival, counted from the path's start, must lie within 10 % of signoff's divided by the late derate of 1.05. The run of ``make test`` printed the arrivals in the table below, in ps.

.. list-table::
   :header-rows: 1

   * - Path
     - Stage
     - Cell
     - Edge
     - signoff
     - ngspice
     - Ratio
   * - clear to core.count_p0[4]/D, group clk
     - input3/X
     - pecan_hv_buf_1
     - fall
     - 283.1
     - 285.3
     - 1.008
   * -
     - place199/X
     - pecan_hv_buf_4
     - fall
     - 567.9
     - 578.0
     - 1.018
   * -
     - place196/X
     - pecan_hv_buf_2
     - fall
     - 851.2
     - 863.7
     - 1.015
   * -
     - _442_/Y
     - pecan_hv_nor2_1
     - rise
     - 993.7
     - 999.3
     - 1.006
   * -
     - count_p0[4]/D
     - pecan_hv_dffr_1
     - rise
     - 994.3
     - 999.3
     - 1.005
   * - core.rst_sync_n to core.count_p0[6]/RESET_B, group asynchronous
     - core.rst_sync_n/Q
     - pecan_hv_dffr_1
     - rise
     - 345.1
     - 342.1
     - 0.991
   * -
     - wire206/X
     - pecan_hv_buf_4
     - rise
     - 555.3
     - 561.2
     - 1.010
   * -
     - place184/X
     - pecan_hv_buf_4
     - rise
     - 839.6
     - 856.5
     - 1.020
   * -
     - place181/X
     - pecan_hv_buf_2
     - rise
     - 1194.3
     - 1219.1
     - 1.021
   * -
     - count_p0[6]/RESET_B
     - pecan_hv_dffr_1
     - rise
     - 1199.3
     - 1219.1
     - 1.017

The first path sets lag_fmax_tt_mhz. The second is the worst path of the report that a register launches. It is a recovery path, since the register paths of group clk have more slack at tt than the five paths from clear that the report lists. The deck leaves out wire resistance, so its endpoint arrival equals its last stage's, where signoff adds 0.6 ps and 5.0 ps of wire delay.

6.6 Beside the kit
------------------

``make block-kit``, which is run by hand, places and routes the lag alone on the kit's sg13g2_stdcell cells with blocks/lag/kit/config.mk and signs it off with signoff/lag_kit.toml, at the kit's own slow, typical and fast corners. That configuration reads the same RTL and blocks/lag/lag.sdc with sg13g2_buf_1 as the driving cell, and signoff/lag_kit.limits.toml states the limits of signoff/lag.limits.toml for the kit's corners. The kit block's flow differs in its core, sized by CORE_UTILIZATION 54, in its clock buffers every 50 um, and in the platform's own tracks, grid, tap cells and clock buffers. Its sign-off ended ``SIGNOFF PASS lag_kit``. The figures of both blocks are given in the table below, each the figure of its report.json with the same name.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - pecan_hv
     - sg13g2_stdcell
     - Figure name
   * - Supply, typical corner
     - 3.3 V
     - 1.2 V
     - the Liberty files
   * - Core
     - 154.56 um x 156.24 um
     - 113.28 um x 109.62 um
     - core_width_um, core_height_um
   * - Core area
     - 24,148 um2
     - 12,418 um2
     - core_area_um2
   * - Cell area and utilisation
     - 14,561 um2, 61.5 %
     - 8,165 um2, 65.8 %
     - cell_area_um2, utilisation_pct
   * - Synthesised cells
     - 462
     - 387
     - synth_cells
   * - Signal wire length
     - 14,499 um
     - 11,611 um
     - wire_length_um
   * - Setup slack at slow, typical and fast
     - 0.316, 1.503, 1.866 ns
     - 1.264, 1.849, 2.202 ns
     - setup_slack_func_CORNER_ns
   * - Hold slack at slow, typical and fast
     - 0.305, 0.215, 0.161 ns
     - 0.166, 0.124, 0.076 ns
     - hold_slack_func_CORNER_ns
   * - fmax at the slow corner
     - 271.47 MHz
     - 365.51 MHz
     - lag_fmax_ss_mhz, lag_fmax_slow_mhz
   * - fmax at the typical corner
     - 400.45 MHz
     - 464.80 MHz
     - lag_fmax_tt_mhz, lag_fmax_typ_mhz
   * - Clock-pin slew at typical
     - 55.2 ps
     - 26.8 ps
     - clock_slew_ps
   * - Clock latency, slow corner
     - 1.005 ns
     - 0.569 ns
     - clock_latency_ns
   * - Power on the workload at 4.0 ns, typical
     - 13.685 mW
     - 1.941 mW
     - power_mw
   * - Internal, switching and leakage power
     - 10.295, 3.390, 0.000 mW
     - 1.646, 0.295, 0.000 mW
     - internal_, switching_, leakage_power_mw
   * - Clock network power
     - 8.516 mW
     - 0.589 mW
     - clock_power_mw
   * - IR drop
     - 0.101 %
     - 0.093 %
     - ir_drop_pct
   * - Router violations, DRC markers
     - 0, 0
     - 0, 0
     - router_violations, drc_violations

Every timing, layout and deck check passed on both blocks. The pecan_hv block takes 1.9 times the kit's core area, which follows from its 5.04 um rows against the kit's 3.78 um and from its wider cells. It draws 7.0 times the kit's power, close to the square of the supply ratio, 7.6. Both blocks are limited at the typical corner by the path from the port clear, and the kit also at its slow corner.

6.7 Clock leaf
--------------

The clock tree of the block clusters at most eight register pins on one leaf buffer, and the block's clock pins must see a slew of at most 150 ps at tt. benches/sizing/clock_leaf.sp is a pre-layout deck at tt, 3.3 V and 25 C, in which each of pecan_hv_buf_4 and pecan_hv_buf_8 drives the CLK pins of eight pecan_hv_dffr_1 and 30 fF of wire, from the schematic netlists committed in spice/. D is held low and RESET_B high. The buffer's input is a ramp of 150 ps from 20 % to 80 %, a conservative edge for a leaf fed by a trunk buffer. Slews are taken at the CLK pins from 20 % to 80 % of the supply, the thresholds of lib/pecan_hv_tt_3p30V_25C.lib, and delays from 50 % of the input to 50 % of the CLK pins.

The figures of both drivers are given in the table below, in ps. They come from ``make leaf``, which runs the deck in one ngspice process with pecan/leaf.py and writes the table to build/leaf/leaf_report.txt and the ngspice output to build/leaf/clock_leaf/sizing.out. They are not figures of the ``make test`` run of this section.

.. list-table::
   :header-rows: 1

   * - Driver
     - Rise slew
     - Fall slew
     - Worst
     - Margin to 150 ps
     - Rise delay
     - Fall delay
   * - pecan_hv_buf_4
     - 151.4
     - 116.7
     - 151.4
     - -1.4
     - 265.2
     - 292.0
   * - pecan_hv_buf_8
     - 89.0
     - 78.9
     - 89.0
     - 61.0
     - 215.3
     - 250.4

The clock tree's leaf buffer is therefore pecan_hv_buf_8, whose rising edge leaves a margin of 61.0 ps. pecan_hv_buf_4 misses the bound by 1.4 ps on its rising edge. The deck includes the netlists rather than copies of their devices, so a change of either buffer's input stage changes these figures at the next ``make leaf``. tests/test_leaf.py simulates the pecan_hv_buf_4 leaf a second time, with eight separate register instances that each carry 3.75 fF of the wire, and requires its slews to agree with the deck's within 5 % and its delays within 2 %. It also requires a copy of the deck with the rise and fall slews exchanged to fail that comparison.

7 Test time
===========

The time of ``make test`` on a clean clone, as ``.ci/run`` prints it, is given in the table below for this 8-core machine and for the same run held to two cores by ``taskset -c 0,1``, which stands for a 2-core machine. The 8-core run was made at commit c551d33 and the 2-core run at commit 3f02a5e, which adds only a shared netlist reader, the bench's port connections by name and comments. Both had a read-only copy of the shared lock beside the clone, HOME an empty folder and CI=true. The characterisation time is the last line of ``pecan.characterise``, the flow time the total of the flow's elapsed-time table at the end of ``make block``, and the unit test time the line that pytest prints. Both runs gave the same block, the same figures of the lag's sign-off, whose record check passed 18 of 18, and the same verdicts, SIGNOFF OPEN for the library with only the 'tool:' area rows open and SIGNOFF PASS for the lag. Both lie within the 60 minutes that CI must end within, and the 2-core run takes 60 % of that time.

.. list-table::
   :header-rows: 1

   * - Cores
     - make test
     - Characterisation
     - Place and route
     - Unit tests
   * - 8
     - 984 s
     - 307 s
     - 121 s
     - 243 s
   * - 2
     - 2171 s
     - 1166 s
     - 158 s
     - 217 s

The block's sign-off and its timing-only run for the path simulation are new in ``make test`` at this step, and the unit tests now build the lag's testbench with Verilator four times. At commit 0642f9a, before the block's sign-off and before the register's finer time step, the runs printed 642 s on 8 cores and 1585 s on 2, with characterisation at 228 s and 900 s.
