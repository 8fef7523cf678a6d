// Reset test that fails on any unknown output of the whole logic once reset is asserted.
`timescale 1ps / 1fs

module sumilo_logic_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic [3:0]  reg_addr = 4'd0;
  logic [7:0]  reg_wdata = 8'd0;
  logic        reg_we = 1'b0;
  logic        div8;
  logic        bb_sample;
  logic        bb_early;
  logic        bb_late;
  logic [3:0]  div_state;
  logic [10:0] cnt;
  logic [4:0]  band;
  logic [8:0]  trim;
  logic        inj_en;
  logic [1:0]  inj_strength;
  logic        div_rst;
  logic        cnt_en;
  logic        cnt_clr;
  logic        bias_en;
  logic        bypass;
  logic [3:0]  sample_delay;
  logic        lock;
  logic [7:0]  reg_rdata;

  sumilo_logic dut (.*);

  // the sampler and counter are unknown until their first clock or clear
  loop_standin circuits (
    .ref_clk   (clk),
    .band      (band),
    .trim      (trim),
    .inj_en    (inj_en),
    .div_rst   (div_rst),
    .cnt_en    (cnt_en),
    .cnt_clr   (cnt_clr),
    .bias_en   (bias_en),
    .div8      (div8),
    .bb_sample (bb_sample),
    .bb_early  (bb_early),
    .bb_late   (bb_late),
    .div_state (div_state),
    .cnt       (cnt)
  );

  always #1000 clk = ~clk;

  // OUTPUT CHECK
  localparam int OUTPUTS = 12;
  string names[OUTPUTS] = '{"band", "trim", "inj_en", "inj_strength", "div_rst", "cnt_en", "cnt_clr",
                             "bias_en", "bypass", "sample_delay", "lock", "reg_rdata"};
  bit    unknown[OUTPUTS];
  bit    checking = 1'b0;
  int    checks = 0;
  int    failed = 0;

  function automatic bit is_unknown(logic [10:0] value);
    // a reduction XOR is x when any bit is x or z
    return (^value) === 1'bx;
  endfunction

  task automatic note(int index, logic [10:0] value);
    if (is_unknown(value)) begin
      if (!unknown[index]) $display("FAIL %s unknown at %0t: %b", names[index], $time, value);
      unknown[index] = 1'b1;
    end
  endtask

  always @(posedge clk or negedge clk) begin
    if (checking) begin
      checks++;
      note(0, 11'(band));
      note(1, 11'(trim));
      note(2, 11'(inj_en));
      note(3, 11'(inj_strength));
      note(4, 11'(div_rst));
      note(5, 11'(cnt_en));
      note(6, 11'(cnt_clr));
      note(7, 11'(bias_en));
      note(8, 11'(bypass));
      note(9, 11'(sample_delay));
      note(10, 11'(lock));
      note(11, 11'(reg_rdata));
    end
  end

  // every read address, a step a cycle
  always @(negedge clk) if (checking) reg_addr <= reg_addr + 4'd1;

  initial begin
    #300 rst_n = 1'b0;
    #1;
    checking = 1'b1;
    if (band !== 5'd16 || trim !== 9'd256 || inj_en !== 1'b0 || bypass !== 1'b1 || bias_en !== 1'b1
        || lock !== 1'b0 || cnt_clr !== 1'b1 || inj_strength !== 2'd3) begin
      failed++;
      $display("FAIL reset values: band=%0d trim=%0d inj_en=%b bypass=%b bias_en=%b lock=%b cnt_clr=%b strength=%0d",
               band, trim, inj_en, bypass, bias_en, lock, cnt_clr, inj_strength);
    end

    // release on a falling edge after a few cycles
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (1500) @(negedge clk);

    // second reset in mid-run
    rst_n = 1'b0;
    #1;
    if (band !== 5'd16 || trim !== 9'd256 || inj_en !== 1'b0 || lock !== 1'b0) begin
      failed++;
      $display("FAIL mid-run reset: band=%0d trim=%0d inj_en=%b lock=%b", band, trim, inj_en, lock);
    end
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (200) @(negedge clk);
    checking = 1'b0;

    // RESULT
    begin
      int count;
      count = 0;
      for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
      failed += count;
      $display("reset_unknown_outputs %0d", count);
      $display("%0d passed, %0d failed", checks, failed);
    end
    $finish;
  end

endmodule
