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
   * - pecan_hv_nand2_1
     - Y = !(A & B)
     - 5
     - 12.0960
     - PMOS 2.00 um, NMOS 1.08 um, each device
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

2 Characterisation
==================

2.1 Corners
-----------

The library is characterised at the two corners in the table below, which signoff/pecan.limits.toml defines. Each uses the kit's cornerMOShv section of the same name, and the Liberty file is named after the corner.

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

2.2 Method
----------

pecan/characterise.py runs ngspice on build/extracted/CELL.spice, the netlist that ``signoff extract`` writes, with the model lines that signoff uses. Each worker keeps one ngspice process in pipe mode in its own folder under build/characterise, with num_threads = 1, and sends it one alter, tran and meas sequence per run. Inputs are straight ramps, and a ramp whose 20 % to 80 % time is the table's transition runs from rail to rail in that time over 0.6. Delays are taken at 50 % of VDD and transitions between 20 % and 80 %. The largest time step is 10 ps in table runs and 20 ps in bisections. A run whose output has not settled within 2 % of its rail before the next edge stops the characterisation.

The table indices are listed below. Loads scale with the drive strength in the cell's name.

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

Each input that can move an output is driven up and down in every side state of the other inputs that lets it do so. Each run gives the delay, transition and internal energy of both output edges. Where all side states of an input give one sense, the cell has one arc, and each table entry is the slowest of those states. Where the sense depends on the side state, as in the XOR, each state has its own arc with a when condition, and an arc without one is non_unate and takes the slowest entry of all states. Internal energy is the energy drawn from VDD in the edge's window, less the leakage over that window and, for a rising output, less the load's C x VDD squared. An input edge that moves no output gives the input pin's own internal energy in that state. Pin capacitance is the charge that the input source delivers over one edge divided by VDD, at the centre of the table, and the larger of all side states is kept.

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

Leakage is read in every state of CLK, D, RESET_B and the stored Q. Nodes between two off devices charge through leakage for about a millisecond, so each state is held for 10 ms and the supply current at its end is taken. A state whose current still moves by more than 5 % over the last nine tenths of that time stops the characterisation. Leakage of the combinational cells is an operating point in each input state, and a state in which an output has not settled to its rail, by the limit of section 2.2, stops the characterisation.

2.5 Tie and fill cells
----------------------

pecan_hv_tiehi and pecan_hv_tielo have no input and an output of constant function. They therefore have no arc, no internal energy and no input pin. The Liberty cell of each gives the area, the output pin with its function and maximum capacitance, and one leakage_power group without a when condition. The leakage is an operating point at the corner, and an output that has not settled to its rail there stops the characterisation.

Neither tie cell has a device that is off between the rails. The gate node of the output device is held at its rail by the diode-connected device alone, and the supply current at the operating point is of order 1e-17 A, of a sign that follows the solver's tolerances. The characteriser writes any leakage state whose supply current lies below 1e-16 A as 0 pW, and a current of more than 1e-16 A that flows back into VDD stops the characterisation. The rule holds for every cell, and every leakage state of the other cells draws far more than this limit. A unit test ramps VDD up on each extracted tie cell at tt and finds, after 1 s, the held node at its rail and the supply current within the same limit.

pecan_hv_fill_1 and pecan_hv_fill_2 are treated as pecan_hv_tap_1 is. They have no signal pin and are not simulated, and their Liberty cells give the area with dont_use and dont_touch.

3 Timing and power beside the kit
=================================

.. include:: cells_table.rst

4 Characterisation time
=======================

The time to characterise both corners on an 8-core machine is given in the table below for the seven cells that are simulated. Each figure is the last line that ``python -m pecan.characterise --corner tt --corner ss`` prints. The eight-worker run is the ``make lib`` step of ``.ci/run`` on a clean clone. The two-worker run is ``make views WORKERS=2`` held to two cores by ``taskset -c 0,1``, which stands for a 2-core machine, and its time lies within the 12 minutes planned for such a machine. Both runs wrote the same Liberty files.

.. list-table::
   :header-rows: 1

   * - Workers
     - Cores used
     - Simulations
     - Time
   * - 8
     - 8
     - 2013
     - 134 s
   * - 2
     - 2
     - 2013
     - 409 s

The buffer adds 54 simulations over the two corners and each tie cell one operating point at each corner. The characteriser also prints its eight longest jobs. In the two-worker run these are all bisections of the flip-flop's constraint tables, each of 82 to 96 simulations taking 27 to 49 s.
