// ============================================================================
// netlist.v        gate netlist of the report cases' paths
// ============================================================================
module lag_top (clear,
    clk,
    rst_n,
    count);
 input clear;
 input clk;
 input rst_n;
 output [1:0] count;

 wire _0001_;
 wire _0002_;
 wire _0003_;
 wire _0005_;
 wire _0006_;
 wire _0007_;
 wire _0008_;
 wire _0009_;
 wire clknet_0_clk;
 wire \core.rst_sync_n ;
 wire \core.x_q ;
 wire \core.y_q ;
 wire net188;
 wire net2;
 wire net3;

 pecan_hv_buf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 pecan_hv_dffr_1 \core.x_q$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(_0005_),
    .RESET_B(net188),
    .Q(\core.x_q ));
 pecan_hv_dffr_1 \core.y_q$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(_0005_),
    .RESET_B(_0001_),
    .Q(\core.y_q ));
 pecan_hv_dffr_1 \core.rst_sync_n$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(_0005_),
    .RESET_B(net3),
    .Q(\core.rst_sync_n ));
 pecan_hv_dffr_1 \core.count[3]$_DFFE_PN0P_  (.CLK(clknet_0_clk),
    .D(_0002_),
    .RESET_B(net188),
    .Q(count[1]));
 pecan_hv_dffr_1 \core.count[2]$_DFFE_PN0P_  (.CLK(clknet_0_clk),
    .D(_0003_),
    .RESET_B(_0005_),
    .Q(count[0]));
 pecan_hv_inv_1 _0101_ (.A(\core.x_q ),
    .Y(_0001_));
 pecan_hv_nand2_1 _0102_ (.A(\core.y_q ),
    .B(_0001_),
    .Y(_0002_));
 pecan_hv_nand2_1 _0103_ (.A(_0001_),
    .B(\core.y_q ),
    .Y(_0006_));
 pecan_hv_buf_1 _0200_ (.A(\core.x_q ),
    .X(_0007_));
 pecan_hv_buf_1 place189 (.A(\core.rst_sync_n ),
    .X(net188));
 pecan_hv_buf_1 input3 (.A(clear),
    .X(net2));
 pecan_hv_buf_1 input4 (.A(rst_n),
    .X(net3));
 pecan_hv_nor2_1 _0104_ (.A(net2),
    .B(_0008_),
    .Y(_0003_));
 pecan_hv_nand2_1 _0105_ (.A(net2),
    .B(\core.y_q ),
    .Y(_0009_));
 pecan_hv_tiehi _0300_ (.L_HI(_0005_));
 pecan_hv_tielo _0301_ (.L_LO(_0008_));
endmodule
