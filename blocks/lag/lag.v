// ============================================================================
// lag.v        one lag of a three-level correlator
// ============================================================================

module lag (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       clear,
    input  wire       x_sign,
    input  wire       x_mag,
    input  wire       y_sign,
    input  wire       y_mag,
    output reg        p_sign,
    output reg        p_mag,
    output reg  [7:0] count_pp,
    output reg  [7:0] count_p0,
    output reg  [7:0] count_pm,
    output reg  [7:0] count_0p,
    output reg  [7:0] count_00,
    output reg  [7:0] count_0m,
    output reg  [7:0] count_mp,
    output reg  [7:0] count_m0,
    output reg  [7:0] count_mm
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // lag.sdc names rst_meta_n and rst_sync_n, so both keep these names.
    // rst_sync_n is the only reset of every other register.
    reg rst_meta_n;
    reg rst_sync_n;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end

    // ------------------------------------------------------------------------
    // Samples, product and valid flag
    // ------------------------------------------------------------------------

    reg x_sign_q;
    reg x_mag_q;
    reg y_sign_q;
    reg y_mag_q;
    reg valid;

    always @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            x_sign_q <= 1'b0;
            x_mag_q  <= 1'b0;
            y_sign_q <= 1'b0;
            y_mag_q  <= 1'b0;
            p_sign   <= 1'b0;
            p_mag    <= 1'b0;
        end else begin
            x_sign_q <= x_sign;
            x_mag_q  <= x_mag;
            y_sign_q <= y_sign;
            y_mag_q  <= y_mag;
            p_sign   <= x_sign ^ y_sign;
            p_mag    <= x_mag & y_mag;
        end

    // The sample registers leave reset holding the code of state (0, 0).
    // valid stays low for that first edge, so the code is never counted.
    always @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n)
            valid <= 1'b0;
        else
            valid <= 1'b1;

    // ------------------------------------------------------------------------
    // State decode
    // ------------------------------------------------------------------------

    wire x_plus  = x_mag_q & ~x_sign_q;
    wire x_zero  = ~x_mag_q;
    wire x_minus = x_mag_q &  x_sign_q;
    wire y_plus  = y_mag_q & ~y_sign_q;
    wire y_zero  = ~y_mag_q;
    wire y_minus = y_mag_q &  y_sign_q;

    wire enable_pp = valid & x_plus  & y_plus;
    wire enable_p0 = valid & x_plus  & y_zero;
    wire enable_pm = valid & x_plus  & y_minus;
    wire enable_0p = valid & x_zero  & y_plus;
    wire enable_00 = valid & x_zero  & y_zero;
    wire enable_0m = valid & x_zero  & y_minus;
    wire enable_mp = valid & x_minus & y_plus;
    wire enable_m0 = valid & x_minus & y_zero;
    wire enable_mm = valid & x_minus & y_minus;

    // ------------------------------------------------------------------------
    // State counters
    // ------------------------------------------------------------------------

    always @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            count_pp <= 8'd0;
            count_p0 <= 8'd0;
            count_pm <= 8'd0;
            count_0p <= 8'd0;
            count_00 <= 8'd0;
            count_0m <= 8'd0;
            count_mp <= 8'd0;
            count_m0 <= 8'd0;
            count_mm <= 8'd0;
        end else if (clear) begin
            count_pp <= 8'd0;
            count_p0 <= 8'd0;
            count_pm <= 8'd0;
            count_0p <= 8'd0;
            count_00 <= 8'd0;
            count_0m <= 8'd0;
            count_mp <= 8'd0;
            count_m0 <= 8'd0;
            count_mm <= 8'd0;
        end else begin
            if (enable_pp) count_pp <= count_pp + 8'd1;
            if (enable_p0) count_p0 <= count_p0 + 8'd1;
            if (enable_pm) count_pm <= count_pm + 8'd1;
            if (enable_0p) count_0p <= count_0p + 8'd1;
            if (enable_00) count_00 <= count_00 + 8'd1;
            if (enable_0m) count_0m <= count_0m + 8'd1;
            if (enable_mp) count_mp <= count_mp + 8'd1;
            if (enable_m0) count_m0 <= count_m0 + 8'd1;
            if (enable_mm) count_mm <= count_mm + 8'd1;
        end

endmodule
