# Lag block on pecan_hv and on the kit's sg13g2_stdcell

## 1 Design

The same lag RTL, blocks/lag/lag.v, is placed and routed by the same installed OpenROAD-flow-scripts on two libraries. The pecan_hv block is lag_top, the lag with one spare of each row cell, on pecan_hv_site. The kit block is the lag alone on the kit's sg13g2_stdcell cells and CoreSite, since the spares of lag_top are pecan_hv cells. Both runs use the 4.0 ns clock, the port delays and the output load of blocks/lag/lag.sdc, PLACE_DENSITY 0.60 and OR_SEED 2101. The kit block keeps the platform's own tracks, power grid and tap cell script, and its SDC, blocks/lag/kit/lag.sdc, differs from the pecan one only in the driving cell and in the flat names of the two synchroniser registers.

The runs are listed in the table below. Each was made with NUM_CORES=2, and every report path in this file lies below the run's folder.

| Block | Run | Folder | Liberty in the flow |
|---|---|---|---|
| pecan_hv | `make layouts`, then `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=blocks/lag/config.mk WORK_HOME=build/block NUM_CORES=2`, as `make block` runs it | build/block | lib/pecan_hv_tt_3p30V_25C.lib |
| sg13g2_stdcell | `make block-kit NUM_CORES=2` | build/block_kit | sg13g2_stdcell_typ_1p20V_25C.lib, the platform's default LIB_FILES |

## 2 Core size

Both cores are sized by the same share of cell area. The pecan_hv floorplan, logs/ihp-sg13g2/lag/base/2_1_floorplan.log, reports "Design area 12938 um^2 54% utilization" in its fixed core, so the kit block sets CORE_UTILIZATION to 54. The kit's floorplan then moves the core edges inward onto its 3.78 um rows and 0.48 um sites, which leaves a core of 113.28 um by 109.62 um and a utilisation of 56.3 % at the start. That core is wider than the 100 um that the kit's power ring needs, and the platform's power grid was built without error, so no larger core was needed.

## 3 Figures

The figures of the two routed blocks are given in the table below. Cell counts are the flow's classes in logs/ihp-sg13g2/lag/base/6_report.json, and the fmax figures are those that benches/lag/fmax.py prints as fmax_mhz.

| Figure | pecan_hv | sg13g2_stdcell | Report |
|---|---|---|---|
| Sequential cells | 82 | 81 | 6_report.json, sequential_cell |
| Logic cells | 291 | 270 | 6_report.json, multi_input_combinational_cell |
| Buffers and inverters | 419 | 168 | 6_report.json, the sum of buffer, clock_buffer, timing_repair_buffer, inverter and clock_inverter |
| Tie cells | 5 | counted with the logic cells | 6_report.json, tie_cell |
| Tap cells | 62 | 0 | 6_report.json, tap_cell |
| Fill cells | 1923 | 572 | 6_report.json, fill_cell |
| Core | 154.56 um by 156.24 um | 113.28 um by 109.62 um | 2_1_floorplan.log, IFP-0101 |
| Core area | 24,148.5 um2 | 12,417.8 um2 | 6_report.json, finish__design__core__area |
| Die area | 38,305.6 um2 | 22,122.1 um2 | 6_report.json, finish__design__die__area |
| Utilisation at floorplan | 53.6 % | 56.3 % | 2_1_floorplan.log, IFP-0104 |
| Design area and utilisation at finish | 15,432 um2, 64 % | 8,201 um2, 66 % | 6_report.log, "Design area" |
| Total wire length | 14,565 um | 11,530 um | 5_2_route.log, "Total wire length" of the last iteration |
| Detailed routing violations | 0 | 0 | 5_2_route.json, detailedroute__route__drc_errors |
| fmax, typical corner | 359.79 MHz at tt | 510.02 MHz at typ | fmax_report.txt of the tt or typ work folder |
| fmax, slow corner | 261.80 MHz at ss | 396.83 MHz at slow | fmax_report.txt of the ss or slow work folder |

The pecan_hv counts include the seven spares of lag_top, spare_input_tielo and the tie cells that give the constant D of rst_meta_n and of valid. The kit's LEF gives sg13g2_tiehi the class CORE, so the flow counts the kit block's two tie cells among its 270 logic cells. The kit's fill cells are sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4 and sg13g2_decap_8, and the platform places no tap cell. Every count above equals a count of the COMPONENTS of the run's results/ihp-sg13g2/lag/base/6_final.def by master.

## 4 Speed

fmax is 1 / (period - worst slack) over the setup, recovery and output checks, timed by OpenSTA on 6_final.v and 6_final.spef with propagated clocks and recovery and removal checks enabled. Each bench run times the block again at the period 1 / fmax. The runs of the bench are listed in the table below.

| Block | Corner | Command | Report |
|---|---|---|---|
| pecan_hv | tt | `python3 benches/lag/fmax.py --corner tt --work build/lag_fmax/tt` | build/lag_fmax/tt/fmax_report.txt |
| pecan_hv | ss | `python3 benches/lag/fmax.py --corner ss --work build/lag_fmax/ss` | build/lag_fmax/ss/fmax_report.txt |
| sg13g2_stdcell | typ | the first bench run of `make block-kit`, on $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib | build/block_kit/fmax/typ/fmax_report.txt |
| sg13g2_stdcell | slow | the second bench run of `make block-kit`, on $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib | build/block_kit/fmax/slow/fmax_report.txt |

The limiting paths of each corner are given in the table below. Every retimed worst slack was 0.0000 ns, and no hold or removal slack was negative.

| Block | Corner | Worst slack at 4.0 ns | Check | Limiting path | Worst hold or removal slack |
|---|---|---|---|---|---|
| pecan_hv | tt | 1.2206 ns | output setup | core.count_00[1]$_DFFE_PN0P_ to count_00[1] | 0.0690 ns |
| pecan_hv | ss | 0.1803 ns | recovery | core.rst_sync_n$_DFF_PN0_ to core.count_0p[3]$_DFFE_PN0P_ | 0.0627 ns |
| sg13g2_stdcell | typ | 2.0393 ns | setup | clear to count_m0[6]$_DFFE_PN0P_ | 0.1589 ns |
| sg13g2_stdcell | slow | 1.4800 ns | setup | clear to count_m0[6]$_DFFE_PN0P_ | 0.2112 ns |

The port delays of 1.0 ns are fixed in ns, so they take a larger share of the shorter kit period. The kit block's limiting path at both corners starts at the input clear and runs through a hold delay cell, the input buffer and four placement buffers. An OpenSTA script written apart from the bench, with the same inputs and method, gave the same worst slacks at all four corners and a worst slack of 0.0000 ns at each retimed period.
