// Reset test that fails on any unknown accumulator output once reset is asserted.
`timescale 1ps / 1fs

module tracking_accumulator_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       sample = 1'bx;  // the sampler has not clocked yet
  logic       enable = 1'b0;
  logic       gear = 1'b0;
  logic       auto_gear = 1'b0;
  logic [3:0] acquire_shift = 4'd5;
  logic [3:0] track_shift = 4'd9;
  logic       hold = 1'b0;
  logic       load = 1'b0;
  logic [8:0] preset = 9'd0;
  logic [8:0] trim;
  logic       at_end;
  logic       tracking;

  int passed = 0;
  int failed = 0;
  bit checking = 1'b0;

  tracking_accumulator dut (.*);

  always #1000 clk = ~clk;

  // OUTPUT CHECK
  always @(negedge clk or posedge clk) begin
    if (checking) begin
      // a reduction XOR is x when any bit is x or z
      if ((^{trim, at_end, tracking}) === 1'bx) begin
        failed++;
        if (failed <= 10) $display("FAIL unknown output at %0t: trim=%b at_end=%b tracking=%b", $time, trim, at_end, tracking);
      end else passed++;
    end
  end

  initial begin
    #300 rst_n = 1'b0;
    #1;
    checking = 1'b1;
    if (trim !== 9'd256) begin
      failed++;
      $display("FAIL reset code %b", trim);
    end

    // release on a falling edge, as the sequencer does
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    sample = 1'b1;
    repeat (2) @(negedge clk);
    enable = 1'b1;
    auto_gear = 1'b1;
    repeat (100) begin
      @(negedge clk);
      sample = $urandom_range(1);
    end

    // second reset in mid-run
    rst_n = 1'b0;
    #1;
    if (trim !== 9'd256 || at_end !== 1'b0 || tracking !== 1'b0) begin
      failed++;
      $display("FAIL mid-run reset: trim=%0d at_end=%b tracking=%b", trim, at_end, tracking);
    end else passed++;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
