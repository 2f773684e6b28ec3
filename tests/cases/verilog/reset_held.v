// ============================================================================
// reset_held.v        testbench of the dffr clear held from time zero
// ============================================================================

`timescale 1ns/1ps

module testbench;
  reg           CLK      = 1'b0;
  reg           D        = 1'b1;
  reg           RESET_B  = 1'b0;
  reg           released = 1'b0;
  reg  [8*32:1] phase    = "with RESET_B low";
  integer       checks   = 0;
  integer       failures = 0;
  wire          Q;

  pecan_hv_dffr_1 register (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));

  always #5 CLK = ~CLK;

  task check;
    input level;
    begin
      checks = checks + 1;
      if (Q !== level) begin
        $display("dffr reset: FAIL Q is %b at %.3f ns %0s, %b expected", Q, $realtime,
                 phase, level);
        failures = failures + 1;
      end
    end
  endtask

  // Release to the first rising edge of CLK
  always @(Q)
    if (released) begin
      $display("dffr reset: FAIL Q is %b at %.3f ns, after the release and before a rising CLK",
               Q, $realtime);
      failures = failures + 1;
    end

  initial begin
    // Start state, set while RESET_B is low
    register.Q = `START;
    #1 check(1'b0);

    // Clock edges with D high
    repeat (3) @(CLK) #1 check(1'b0);

    // Deposit under the held clear
    #1 register.Q = `START;
    #1 check(1'b0);
    repeat (2) @(CLK) #1 check(1'b0);

    // Release between clock edges
    @(negedge CLK) #2 RESET_B = 1'b1;
    released = 1'b1;
    phase = "after the release";
    @(posedge CLK) released = 1'b0;
    phase = "after a rising CLK with D high";
    #1 check(1'b1);

    // Data at the following edges
    D = 1'b0;
    phase = "after a rising CLK with D low";
    @(posedge CLK) #1 check(1'b0);
    D = 1'b1;
    phase = "after a rising CLK with D high";
    @(posedge CLK) #1 check(1'b1);

    if (failures == 0)
      $display("dffr reset: PASS start %b, %0d checks", `START, checks);
    $finish;
  end
endmodule
