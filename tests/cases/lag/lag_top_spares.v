// ============================================================================
// lag_top_spares.v        small lag_top netlist with every spare
// ============================================================================
// Written in the form Yosys writes, with the lag cut down to three registers.

module lag_top(clk, rst_n, count_pp, spare_inv_1_y, spare_inv_2_y, spare_inv_4_y,
  spare_buf_1_x, spare_buf_2_x, spare_buf_4_x, spare_buf_8_x, spare_nand2_1_y,
  spare_nor2_1_y, spare_xor2_1_x, spare_tiehi_l_hi, spare_tielo_l_lo);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [7:0] count_pp;
  wire [7:0] count_pp;
  output spare_inv_1_y;
  wire spare_inv_1_y;
  output spare_inv_2_y;
  wire spare_inv_2_y;
  output spare_inv_4_y;
  wire spare_inv_4_y;
  output spare_buf_1_x;
  wire spare_buf_1_x;
  output spare_buf_2_x;
  wire spare_buf_2_x;
  output spare_buf_4_x;
  wire spare_buf_4_x;
  output spare_buf_8_x;
  wire spare_buf_8_x;
  output spare_nand2_1_y;
  wire spare_nand2_1_y;
  output spare_nor2_1_y;
  wire spare_nor2_1_y;
  output spare_xor2_1_x;
  wire spare_xor2_1_x;
  output spare_tiehi_l_hi;
  wire spare_tiehi_l_hi;
  output spare_tielo_l_lo;
  wire spare_tielo_l_lo;
  wire \core.rst_meta_n ;
  wire \core.rst_sync_n ;
  wire spare_low;
  wire spare_gate_low;
  wire _0001_;
  pecan_hv_tiehi _0002_ (
    .L_HI(_0001_)
  );
  pecan_hv_dffr_1 \core.rst_meta_n$_DFF_PN0_  (
    .CLK(clk),
    .D(_0001_),
    .Q(\core.rst_meta_n ),
    .RESET_B(rst_n)
  );
  pecan_hv_dffr_1 \core.rst_sync_n$_DFF_PN0_  (
    .CLK(clk),
    .D(\core.rst_meta_n ),
    .Q(\core.rst_sync_n ),
    .RESET_B(rst_n)
  );
  pecan_hv_dffr_1 \core.count_pp[0]$_DFFE_PN0P_  (
    .CLK(clk),
    .D(\core.rst_sync_n ),
    .Q(count_pp[0]),
    .RESET_B(\core.rst_sync_n )
  );
  pecan_hv_tielo spare_input_tielo (
    .L_LO(spare_low)
  );
  pecan_hv_tielo spare_gate_tielo (
    .L_LO(spare_gate_low)
  );
  pecan_hv_inv_1 spare_inv_1 (
    .A(spare_low),
    .Y(spare_inv_1_y)
  );
  pecan_hv_inv_2 spare_inv_2 (
    .A(spare_low),
    .Y(spare_inv_2_y)
  );
  pecan_hv_inv_4 spare_inv_4 (
    .A(spare_low),
    .Y(spare_inv_4_y)
  );
  pecan_hv_buf_1 spare_buf_1 (
    .A(spare_low),
    .X(spare_buf_1_x)
  );
  pecan_hv_buf_2 spare_buf_2 (
    .A(spare_low),
    .X(spare_buf_2_x)
  );
  pecan_hv_buf_4 spare_buf_4 (
    .A(spare_low),
    .X(spare_buf_4_x)
  );
  pecan_hv_buf_8 spare_buf_8 (
    .A(spare_low),
    .X(spare_buf_8_x)
  );
  pecan_hv_nand2_1 spare_nand2_1 (
    .A(spare_gate_low),
    .B(spare_gate_low),
    .Y(spare_nand2_1_y)
  );
  pecan_hv_nor2_1 spare_nor2_1 (
    .A(spare_gate_low),
    .B(spare_gate_low),
    .Y(spare_nor2_1_y)
  );
  pecan_hv_xor2_1 spare_xor2_1 (
    .A(spare_gate_low),
    .B(spare_gate_low),
    .X(spare_xor2_1_x)
  );
  pecan_hv_tiehi spare_tiehi (
    .L_HI(spare_tiehi_l_hi)
  );
  pecan_hv_tielo spare_tielo (
    .L_LO(spare_tielo_l_lo)
  );
endmodule
