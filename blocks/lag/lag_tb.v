// ============================================================================
// lag_tb.v        lag driven from a stimulus file
// ============================================================================

`timescale 1ns/1ps

module lag_tb;

    // ------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------

    reg        clk    = 1'b0;
    reg        rst_n  = 1'b0;
    reg        clear  = 1'b0;
    reg        x_sign = 1'b0;
    reg        x_mag  = 1'b0;
    reg        y_sign = 1'b0;
    reg        y_mag  = 1'b0;
    wire       p_sign;
    wire       p_mag;
    wire [7:0] count_pp, count_p0, count_pm;
    wire [7:0] count_0p, count_00, count_0m;
    wire [7:0] count_mp, count_m0, count_mm;

    // The routed netlist's top level adds the spares' ports, left open here.
`ifdef GATE_LEVEL
    lag_top dut (
`else
    lag dut (
`endif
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

    // Clock, 4 ns
    always #2 clk = ~clk;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Each line of the file is one clock cycle, eight integers:
    //   x_sign x_mag y_sign y_mag clear rst_n rst_ps check
    // rst_n takes its new level rst_ps picoseconds after the cycle's opening
    // edge, and the samples and clear change at the falling edge. With check
    // set, the counters are printed once the closing edge has settled.
    integer file;
    integer fields;
    integer step;
    integer checked_step;
    reg [8*256-1:0] path;

    reg next_x_sign, next_x_mag, next_y_sign, next_y_mag, next_clear;
    reg next_rst_n;
    integer rst_ps;
    integer check;

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) begin
            $display("error no +stimulus= file given");
            $finish(0);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error stimulus file %0s cannot be opened", path);
            $finish(0);
        end

        step = 0;
        @(posedge clk);
        fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n",
                         next_x_sign, next_x_mag, next_y_sign, next_y_mag,
                         next_clear, next_rst_n, rst_ps, check);
        while (fields == 8) begin
            step = step + 1;
            if (next_rst_n !== rst_n && (rst_ps < 1 || rst_ps >= 4000)) begin
                $display("error stimulus line %0d moves rst_n outside the cycle", step);
                $finish(0);
            end
            fork
                if (next_rst_n !== rst_n)
                    #(rst_ps * 0.001) rst_n = next_rst_n;
                begin
                    @(negedge clk);
                    x_sign = next_x_sign;
                    x_mag  = next_x_mag;
                    y_sign = next_y_sign;
                    y_mag  = next_y_mag;
                    clear  = next_clear;
                end
            join
            @(posedge clk);
            if (check) begin
                checked_step = step;
                $strobe("check step=%0d p_sign=%0d p_mag=%0d pp=%0d p0=%0d pm=%0d 0p=%0d 00=%0d 0m=%0d mp=%0d m0=%0d mm=%0d",
                        checked_step, p_sign, p_mag,
                        count_pp, count_p0, count_pm,
                        count_0p, count_00, count_0m,
                        count_mp, count_m0, count_mm);
            end
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n",
                             next_x_sign, next_x_mag, next_y_sign, next_y_mag,
                             next_clear, next_rst_n, rst_ps, check);
        end

        // End of file or a line that does not parse
        #1;
        if (fields == -1)
            $display("end steps=%0d", step);
        else
            $display("error stimulus line %0d does not parse", step + 1);
        $fclose(file);
        $finish(0);
    end

endmodule
