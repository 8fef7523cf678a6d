// Self-checking testbench for the tracking accumulator.
`timescale 1ps / 1fs

module tracking_accumulator_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sample = 1'b0;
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
  int low_ends;
  int high_ends;

  tracking_accumulator dut (.*);

  always #1000 clk = ~clk;

  // REFERENCE MODEL
  // count in units of 2^-9 LSB, from a fraction of one half
  int model_count = 256 * 512 + 256;
  bit model_at_end = 0;
  bit model_last = 0;
  bit model_seen = 0;
  int model_reversals = 0;

  function automatic bit model_tracking();
    return auto_gear ? (model_reversals == 2) : gear;
  endfunction

  always @(posedge clk or negedge rst_n) begin : model_step
    int step;
    int next;
    if (!rst_n) begin
      model_count = 256 * 512 + 256;
      model_at_end = 0;
      model_last = 0;
      model_seen = 0;
      model_reversals = 0;
    end else if (load) begin
      model_count = preset * 512 + 256;
      model_at_end = 0;
      model_seen = 0;
      model_reversals = 0;
    end else begin
      step = model_tracking() ? 1 : 16;
      if (enable && !hold) begin
        next = sample ? model_count - step : model_count + step;
        model_at_end = (next < 0) || (next > 512 * 512 - 1);
        model_count = next < 0 ? 0 : (next > 512 * 512 - 1 ? 512 * 512 - 1 : next);
      end
      if (!auto_gear) begin
        model_seen = 0;
        model_reversals = 0;
      end else if (enable && !hold) begin
        if (model_seen && sample != model_last && model_reversals < 2) model_reversals++;
        model_last = sample;
        model_seen = 1;
      end
    end
  end

  // CHECKS
  task automatic check(string name, bit condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t: trim=%0d at_end=%b tracking=%b", name, $time, trim, at_end, tracking);
    end
  endtask

  task automatic cycle(int count = 1);
    repeat (count) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic check_model(string name);
    check(name, trim === 9'(model_count / 512) && at_end === model_at_end && tracking === model_tracking());
  endtask

  task automatic set_inputs(bit s, bit e, bit g, bit a, bit h);
    @(negedge clk);
    sample = s;
    enable = e;
    gear = g;
    auto_gear = a;
    hold = h;
  endtask

  // the trim is left disabled, so the next set_inputs starts from the preset
  task automatic load_code(int code);
    @(negedge clk);
    preset = 9'(code);
    enable = 1'b0;
    load = 1'b1;
    cycle();
    @(negedge clk);
    load = 1'b0;
  endtask

  initial begin
    // RESET
    #2500;
    check("reset trim", trim === 9'd256 && at_end === 1'b0 && tracking === 1'b0);
    @(negedge clk);
    rst_n = 1'b1;

    // SIGN, ACQUISITION GEAR
    set_inputs(1, 1, 0, 0, 0);
    cycle();
    check("first fast cycle keeps the code", trim === 9'd256);
    cycle(15);
    check("16 fast cycles are half an LSB", trim === 9'd256 && at_end === 1'b0);
    cycle();
    check("17th fast cycle lowers the trim", trim === 9'd255);
    cycle(31);
    check("32 more fast cycles are one LSB", trim === 9'd255);
    cycle();
    check("49th fast cycle", trim === 9'd254);
    set_inputs(0, 1, 0, 0, 0);
    cycle();
    check("slow raises the trim", trim === 9'd255);

    // TRACKING GEAR
    load_code(300);
    check("load", trim === 9'd300 && at_end === 1'b0);
    set_inputs(0, 1, 1, 0, 0);
    cycle(255);
    check("255 slow cycles in tracking", trim === 9'd300);
    cycle();
    check("256 slow cycles in tracking", trim === 9'd301);
    cycle(511);
    check("511 more slow cycles", trim === 9'd301);
    cycle();
    check("512 more slow cycles", trim === 9'd302);
    load_code(300);
    set_inputs(1, 1, 1, 0, 0);
    cycle(256);
    check("load sets the fraction to one half", trim === 9'd300);
    cycle();
    check("257th fast cycle after the load", trim === 9'd299);

    // HOLD AND ENABLE
    load_code(100);
    set_inputs(1, 1, 0, 0, 1);
    cycle(40);
    check("hold freezes", trim === 9'd100);
    set_inputs(1, 0, 0, 0, 0);
    cycle(40);
    check("disabled freezes", trim === 9'd100);
    set_inputs(1, 1, 0, 0, 1);
    @(negedge clk);
    preset = 9'd77;
    load = 1'b1;
    cycle();
    @(negedge clk);
    load = 1'b0;
    check("load overrides hold", trim === 9'd77);

    // LOW END
    load_code(0);
    set_inputs(1, 1, 0, 0, 0);
    cycle(16);
    check("bottom fraction empties", trim === 9'd0 && at_end === 1'b0);
    cycle();
    check("low end holds", trim === 9'd0 && at_end === 1'b1);
    cycle(20);
    check("low end stays flagged", trim === 9'd0 && at_end === 1'b1);
    set_inputs(0, 1, 1, 0, 0);
    cycle();
    check("low end released", trim === 9'd0 && at_end === 1'b0);

    // HIGH END
    load_code(511);
    set_inputs(0, 1, 0, 0, 0);
    cycle(15);
    check("top fraction fills", trim === 9'd511 && at_end === 1'b0);
    cycle();
    check("high end holds", trim === 9'd511 && at_end === 1'b1);
    set_inputs(0, 1, 1, 0, 0);
    cycle();
    check("high end in tracking", trim === 9'd511 && at_end === 1'b1);
    set_inputs(1, 1, 1, 0, 0);
    cycle();
    check("high end released", trim === 9'd511 && at_end === 1'b0);
    load_code(511);
    check("load clears at_end", at_end === 1'b0);

    // AUTOMATIC GEAR
    load_code(200);
    set_inputs(1, 1, 1, 1, 0);
    #1;
    check("auto gear starts in acquisition", tracking === 1'b0);
    cycle(3);
    check("no reversal yet", tracking === 1'b0 && trim === 9'd200);
    set_inputs(0, 1, 1, 1, 0);
    cycle(2);
    check("one reversal", tracking === 1'b0);
    set_inputs(1, 1, 1, 1, 0);
    cycle();
    check("two reversals", tracking === 1'b1);
    set_inputs(0, 1, 0, 1, 0);
    cycle(4);
    check("auto gear ignores gear", tracking === 1'b1);
    set_inputs(0, 1, 0, 0, 0);
    cycle();
    set_inputs(0, 1, 1, 1, 0);
    #1;
    check("auto gear restarts", tracking === 1'b0);

    // GEAR SHIFTS
    acquire_shift = 4'd0;
    load_code(100);
    set_inputs(0, 1, 0, 0, 0);
    cycle();
    check("acquisition shift 0 is one LSB a cycle", trim === 9'd101);
    track_shift = 4'd12;
    load_code(100);
    set_inputs(0, 1, 1, 0, 0);
    cycle(255);
    check("tracking shift above 9 is 2^-9 LSB", trim === 9'd100);
    cycle();
    check("256 cycles at the clamped shift", trim === 9'd101);
    acquire_shift = 4'd5;
    track_shift = 4'd9;

    // RANDOM AGAINST THE MODEL
    load_code(256);
    low_ends = 0;
    high_ends = 0;
    for (int i = 0; i < 40000; i++) begin
      @(negedge clk);
      sample = $urandom_range(99) < (i % 4000 < 2000 ? 70 : 30);
      enable = $urandom_range(15) != 0;
      hold = $urandom_range(31) == 0;
      gear = $urandom_range(1);
      auto_gear = (i % 1000) > 3;
      load = $urandom_range(2047) == 0;
      preset = $urandom_range(3) == 0 ? ($urandom_range(1) ? 9'd511 : 9'd0) : 9'($urandom);
      cycle();
      check_model("random");
      if (at_end && trim == 9'd0) low_ends++;
      if (at_end && trim == 9'd511) high_ends++;
    end
    check("random run reaches both ends", low_ends > 0 && high_ends > 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
