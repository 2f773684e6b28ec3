# ============================================================================
# lag_top_placed.def        small placed lag_top with every spare
# ============================================================================
# Written in the form OpenROAD writes, with two rows and two lag registers.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN lag_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 30240 ) ;
COMPONENTS 16 ;
    - PHY_EDGE_ROW_0_Left_0 pecan_hv_tap_1 + SOURCE DIST + FIXED ( 20160 20160 ) N ;
    - PHY_EDGE_ROW_0_Right_1 pecan_hv_tap_1 + SOURCE DIST + FIXED ( 38880 20160 ) FN ;
    - FILLER_0_5 pecan_hv_fill_1 + SOURCE DIST + PLACED ( 21120 20160 ) N ;
    - FILLER_1_8 pecan_hv_fill_2 + SOURCE DIST + PLACED ( 22560 25200 ) FS ;
    - \core.count_pp\[0\]$_DFFE_PN0P_ pecan_hv_dffr_1 + PLACED ( 23520 20160 ) N ;
    - \core.rst_sync_n$_DFF_PN0_ pecan_hv_dffr_1
      + PLACED ( 23520 25200 ) FS ;
    - spare_input_tielo pecan_hv_tielo + PLACED ( 21600 20160 ) N ;
    - spare_inv_1 pecan_hv_inv_1 + PLACED ( 30240 25200 ) FS ;
    - spare_nand2_1 pecan_hv_nand2_1 + PLACED ( 31680 25200 ) FS ;
    - spare_xor2_1 pecan_hv_xor2_1 + PLACED ( 34080 25200 ) FS ;
    - spare_dffr_1 pecan_hv_dffr_1 + PLACED ( 21120 25200 ) FS ;
    - spare_buf_1 pecan_hv_buf_1 + PLACED ( 36480 20160 ) N ;
    - spare_tiehi pecan_hv_tiehi + PLACED ( 33600 20160 ) N ;
    - spare_tielo pecan_hv_tielo + PLACED ( 35040 20160 ) N ;
    - PHY_EDGE_ROW_1_Left_2 pecan_hv_tap_1 + SOURCE DIST + FIXED ( 20160 25200 ) FS ;
    - PHY_EDGE_ROW_1_Right_3 pecan_hv_tap_1 + SOURCE DIST + FIXED ( 38880 25200 ) S ;
END COMPONENTS
END DESIGN
