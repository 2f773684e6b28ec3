// ============================================================================
// lag_top.v        lag block with one spare of each row cell
// ============================================================================

module lag_top (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       clear,
    input  wire       x_sign,
    input  wire       x_mag,
    input  wire       y_sign,
    input  wire       y_mag,
    output wire       p_sign,
    output wire       p_mag,
    output wire [7:0] count_pp,
    output wire [7:0] count_p0,
    output wire [7:0] count_pm,
    output wire [7:0] count_0p,
    output wire [7:0] count_00,
    output wire [7:0] count_0m,
    output wire [7:0] count_mp,
    output wire [7:0] count_m0,
    output wire [7:0] count_mm,
    output wire       spare_inv_1_y,
    output wire       spare_inv_2_y,
    output wire       spare_inv_4_y,
    output wire       spare_nand2_1_y,
    output wire       spare_nor2_1_y,
    output wire       spare_xor2_1_x,
    output wire       spare_buf_1_x,
    output wire       spare_buf_2_x,
    output wire       spare_buf_4_x,
    output wire       spare_buf_8_x,
    output wire       spare_tiehi_l_hi,
    output wire       spare_tielo_l_lo
);

    // ------------------------------------------------------------------------
    // Lag
    // ------------------------------------------------------------------------

    lag core (
        .clk      (clk),
        .rst_n    (rst_n),
        .clear    (clear),
        .x_sign   (x_sign),
        .x_mag    (x_mag),
        .y_sign   (y_sign),
        .y_mag    (y_mag),
        .p_sign   (p_sign),
        .p_mag    (p_mag),
        .count_pp (count_pp),
        .count_p0 (count_p0),
        .count_pm (count_pm),
        .count_0p (count_0p),
        .count_00 (count_00),
        .count_0m (count_0m),
        .count_mp (count_mp),
        .count_m0 (count_m0),
        .count_mm (count_mm)
    );

    // ------------------------------------------------------------------------
    // Spare cells
    // ------------------------------------------------------------------------

    // Each spare drives a port of its own, as a spare with an open output is
    // removed by synthesis and again by the floorplan. The flow marks these
    // instances dont_touch by name, so the names are fixed. Two input ties
    // keep each tie net within the fanout of eight. The lag's own registers
    // are pecan_hv_dffr_1, so no spare register is needed, and one with a
    // tied clock would leave an unclocked register pin.
    wire spare_low, spare_gate_low;

    // Input ties
    pecan_hv_tielo   spare_input_tielo (.L_LO(spare_low));
    pecan_hv_tielo   spare_gate_tielo  (.L_LO(spare_gate_low));

    // Inverters and buffers
    pecan_hv_inv_1   spare_inv_1   (.A(spare_low), .Y(spare_inv_1_y));
    pecan_hv_inv_2   spare_inv_2   (.A(spare_low), .Y(spare_inv_2_y));
    pecan_hv_inv_4   spare_inv_4   (.A(spare_low), .Y(spare_inv_4_y));
    pecan_hv_buf_1   spare_buf_1   (.A(spare_low), .X(spare_buf_1_x));
    pecan_hv_buf_2   spare_buf_2   (.A(spare_low), .X(spare_buf_2_x));
    pecan_hv_buf_4   spare_buf_4   (.A(spare_low), .X(spare_buf_4_x));
    pecan_hv_buf_8   spare_buf_8   (.A(spare_low), .X(spare_buf_8_x));

    // Two-input gates
    pecan_hv_nand2_1 spare_nand2_1 (.A(spare_gate_low), .B(spare_gate_low), .Y(spare_nand2_1_y));
    pecan_hv_nor2_1  spare_nor2_1  (.A(spare_gate_low), .B(spare_gate_low), .Y(spare_nor2_1_y));
    pecan_hv_xor2_1  spare_xor2_1  (.A(spare_gate_low), .B(spare_gate_low), .X(spare_xor2_1_x));

    // Ties
    pecan_hv_tiehi   spare_tiehi   (.L_HI(spare_tiehi_l_hi));
    pecan_hv_tielo   spare_tielo   (.L_LO(spare_tielo_l_lo));

endmodule
