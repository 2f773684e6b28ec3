.. Figures of build/signoff/lag_kit/report.json, written by
   make block-kit KIT_CHECKS=logic,timing,layout,decks,project

The lag alone, without the spares of lag_top, was placed and routed on the kit's sg13g2_stdcell cells with blocks/lag/kit/config.mk and signed off with signoff/lag_kit.toml. That run holds the block to the limits of signoff/lag.limits.toml, the same 4.0 ns clock, uncertainty, port budgets, 10 fF loads and rst_n bound, with sg13g2_buf_1 as the driver, and reads blocks/lag/lag.sdc unchanged. It times the kit's three corners. The logic, timing, layout and decks checks passed, except power and IR drop, and the function checks were left out. Power and IR drop need the workload run of the lag's testbench, blocks/lag/lag_tb.sv, which was not in the tree that the run read, so the block's power is not given here.

The timing of each corner is given in the table below. Each slack is the worst of its kind at that corner, and lag_fmax is 1000 / (period - worst setup slack).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_1p08V_125C
     - typ_1p20V_25C
     - fast_1p32V_m40C
   * - Setup slack
     - 1.264 ns
     - 1.849 ns
     - 2.202 ns
   * - Hold slack
     - 0.166 ns
     - 0.124 ns
     - 0.076 ns
   * - Recovery slack
     - 1.986 ns
     - 2.401 ns
     - 2.609 ns
   * - Removal slack
     - 0.577 ns
     - 0.332 ns
     - 0.195 ns
   * - lag_fmax
     - 365.5 MHz
     - 464.8 MHz
     - not computed

The block's other figures and verdicts are given in the table below, each with the figure or check of the report that it comes from.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Report
   * - Core area
     - 12417.75 um2
     - core_area_um2
   * - Cell area
     - 8164.80 um2
     - cell_area_um2
   * - Utilisation
     - 65.8 %
     - utilisation_pct
   * - Clock-pin slew at typ_1p20V_25C
     - 26.8 ps
     - clock_slew_ps
   * - Clock skew
     - 6.2 ps
     - clock_skew_ns
   * - Power, internal, switching and leakage
     - not measured
     - power, which did not run
   * - IR drop
     - not measured
     - ir, which did not run
   * - Router violations
     - 0
     - router_violations
   * - DRC
     - pass, 0 markers of 862 KLayout rules
     - drc
   * - LVS
     - pass, 1756 instances, 517 nets and 83 ports compared
     - lvs
