// Self-checking testbench for the whole logic against the behavioural stand-in.
`timescale 1ps / 1fs

module sumilo_logic_tb;

  localparam logic [3:0] ALIGNED = 4'b1110;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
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

  sumilo_logic #(.ALIGNED_STATE(ALIGNED)) dut (.*);

  loop_standin #(.ALIGNED_STATE(ALIGNED)) circuits (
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

  // REGISTER ADDRESSES
  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] SAMPLE_DELAY = 4'd1;
  localparam logic [3:0] BAND = 4'd2;
  localparam logic [3:0] TRIM_LOW = 4'd3;
  localparam logic [3:0] TRIM_HIGH = 4'd4;
  localparam logic [3:0] GAINS = 4'd5;
  localparam logic [3:0] THRESHOLD = 4'd6;
  localparam logic [3:0] STATUS = 4'd7;
  localparam logic [3:0] COUNT_LOW = 4'd8;
  localparam logic [3:0] COUNT_HIGH = 4'd9;

  localparam logic [2:0] S_BAND = 3'd1;
  localparam logic [2:0] S_INJECT = 3'd3;
  localparam logic [2:0] S_TRACK = 3'd5;
  localparam logic [2:0] S_RECOVER = 3'd6;
  localparam logic [2:0] S_FAIL = 3'd7;

  // REFERENCE
  real half_period = 1000.0;
  bit  running = 1'b1;

  always begin
    #(half_period);
    if (running) clk = ~clk;
  end

  task automatic set_reference(real mhz);
    circuits.reference_mhz = mhz;
    half_period = 500000.0 / mhz;
  endtask

  logic [4:0] stopped_band;
  logic [8:0] stopped_trim;

  // the reference stops low, after a falling edge
  task automatic stop_reference(real gap_ps);
    @(negedge clk);
    running = 1'b0;
    stopped_band = band;
    stopped_trim = trim;
    #(gap_ps);
    running = 1'b1;
  endtask

  // TRACE
  int cycle = 0;
  bit visited[8];
  bit lock_dropped = 1'b0;
  bit inject_seen = 1'b0;
  real handover_error = 0.0;

  always @(posedge clk) begin
    cycle++;
    visited[dut.state] = 1'b1;
    if (dut.state == S_INJECT && !inject_seen) begin
      inject_seen = 1'b1;
      handover_error = circuits.ratio() - 1.0;
    end
  end

  always @(negedge lock) if (rst_n) lock_dropped = 1'b1;

  // RELOCK WALK
  // every cycle of a walk must have the filter bypassed, and the reversal that ends it must leave the
  // accumulator's count of reversals at zero
  int  walk_checks = 0;
  int  walk_misses = 0;
  bit  was_walking = 1'b0;

  always @(negedge clk) begin
    if (rst_n && dut.sequencer.relocking && dut.sequencer.walking && (dut.state == 3'd4 || dut.state == 3'd5)) begin
      walk_checks++;
      if (!bypass) walk_misses++;
    end
    if (rst_n && dut.sequencer.relocking && was_walking && !dut.sequencer.walking
        && dut.accumulator.reversals != 2'd0) walk_misses++;
    was_walking = dut.sequencer.walking;
  end

  logic [31:0] fine_bands = '0;
  always @(posedge clk) if (dut.state == 3'd2) fine_bands[band] = 1'b1;

  task automatic clear_trace();
    foreach (visited[i]) visited[i] = 1'b0;
    lock_dropped = 1'b0;
    inject_seen = 1'b0;
    fine_bands = '0;
  endtask

  // CHECKS
  int passed = 0;
  int failed = 0;

  task automatic check(string name, bit condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL %s at cycle %0d: state=%0d band=%0d trim=%0d lock=%b ratio=%f", name, cycle, dut.state,
               band, trim, lock, circuits.ratio());
    end
  endtask

  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  // returns the cycles taken, or -1
  task automatic wait_lock(int limit, output int taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge clk);
      if (lock) begin
        taken = i + 1;
        break;
      end
    end
  endtask

  task automatic wait_unlock(int limit, output int taken);
    taken = -1;
    for (int i = 0; i < limit; i++) begin
      @(negedge clk);
      if (!lock) begin
        taken = i + 1;
        break;
      end
    end
  endtask

  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [7:0] data);
    @(negedge clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic restart(real mhz = 500.0);
    rst_n = 1'b0;
    circuits.fastest_ghz = 6.4;
    circuits.band_ratio = 0.94;
    circuits.drift = 0.0;
    circuits.count_offset = 0;
    circuits.force_slow_sample = 1'b0;
    circuits.lock_range = 0.008;
    circuits.window = 0.003;
    set_reference(mhz);
    cycles(4);
    clear_trace();
    rst_n = 1'b1;
  endtask

  // CASES
  int taken;
  logic [7:0] value;
  logic [4:0] held_band;
  logic [8:0] held_trim;

  initial begin

    // COLD START AT 500 MHZ
    restart(500.0);
    wait_lock(1300, taken);
    $display("cold start 500 MHz: lock after %0d cycles, band %0d trim %0d, hand-over error %.3f %%",
             taken, band, trim, 100.0 * handover_error);
    check("cold start 500 MHz locks", taken > 0 && taken <= 1150);
    check("hand-over within 0.2 %", handover_error < 0.002 && handover_error > -0.002);
    check("trim keeps 2.3 % either way", trim >= 9'd98 && trim <= 9'd413);
    cycles(1000);
    check("lock holds", lock && !lock_dropped && circuits.slips == 0);
    read_register(STATUS, value);
    check("status reads lock and tracking", value[0] && value[7:5] == S_TRACK && value[4:1] == 4'd0);
    read_register(COUNT_LOW, value);
    check("last count low byte", value == 8'd0);
    read_register(COUNT_HIGH, value);
    check("last count high bits and no frequency flag", value == 8'h02);
    check("loop codes", inj_en && !bypass && bias_en && inj_strength == 2'd3);

    // COLD START AT 400 MHZ
    restart(400.0);
    wait_lock(1300, taken);
    $display("cold start 400 MHz: lock after %0d cycles, band %0d trim %0d, hand-over error %.3f %%",
             taken, band, trim, 100.0 * handover_error);
    check("cold start 400 MHz locks", taken > 0 && taken <= 1150);
    check("hand-over within 0.2 % at 400 MHz", handover_error < 0.002 && handover_error > -0.002);

    // REGISTER DEFAULTS AND WRITES
    read_register(CONTROL, value);
    check("control default", value == 8'h31);
    read_register(GAINS, value);
    check("gains default", value == 8'h95);
    read_register(THRESHOLD, value);
    check("threshold default", value == 8'd2);
    read_register(SAMPLE_DELAY, value);
    check("sample delay default", value == 8'd8 && sample_delay == 4'd8);
    write_register(SAMPLE_DELAY, 8'hfa);
    read_register(SAMPLE_DELAY, value);
    check("sample delay write", value == 8'h0a && sample_delay == 4'd10);
    write_register(CONTROL, 8'h21);
    check("injection strength", inj_strength == 2'd2);
    write_register(CONTROL, 8'h31);
    read_register(BAND, value);
    check("band reads the code in use", value == {3'd0, band});
    read_register(TRIM_HIGH, value);
    check("trim high bit reads the code in use", value == {7'd0, trim[8]});
    read_register(4'd12, value);
    check("unused address reads zero", value == 8'd0);

    // MISALIGNMENT
    restart();
    wait_lock(1300, taken);
    held_band = band;
    clear_trace();
    @(posedge clk);
    circuits.offset = 3;
    cycles(3);
    check("misalignment drops lock", !lock);
    read_register(STATUS, value);
    check("misalignment seen", value[3]);
    wait_lock(600, taken);
    $display("misalignment: lock again after %0d cycles", taken);
    check("lock after realignment", taken > 0 && !visited[S_BAND] && band == held_band);
    clear_trace();
    cycles(300);
    check("no window from before the realignment drops lock again", lock && !lock_dropped);
    write_register(STATUS, 8'h08);
    read_register(STATUS, value);
    check("misalignment flag clears on a written one", !value[3]);

    // EVERY DIVIDER OFFSET
    for (int k = 1; k < 8; k++) begin
      @(posedge clk);
      circuits.offset = k;
      cycles(3);
      check($sformatf("offset %0d drops lock", k), !lock);
      wait_lock(600, taken);
      check($sformatf("offset %0d relocks aligned", k), taken > 0 && circuits.offset == 0);
    end

    // LOSS OF REFERENCE
    wait_lock(600, taken);
    cycles(200);
    clear_trace();
    stop_reference(50000.0);
    held_band = stopped_band;
    circuits.offset = 6;
    @(posedge clk);
    #1;

    // the two samples still in the delay were taken before the stop and may land
    check("codes kept as the reference returns", band == held_band
          && (trim == stopped_trim || trim == stopped_trim + 9'd1 || trim == stopped_trim - 9'd1));
    cycles(4);
    check("loss of reference drops lock", !lock && dut.state == S_RECOVER);
    held_trim = trim;
    cycles(20);
    check("codes held in recovery", band == held_band && trim == held_trim && dut.state == S_RECOVER);
    read_register(STATUS, value);
    check("loss of reference seen", value[1]);
    wait_lock(600, taken);
    $display("loss of reference: lock again after %0d cycles", taken);
    check("lock after loss of reference", taken > 0 && !visited[S_BAND] && band == held_band);
    write_register(STATUS, 8'h02);
    read_register(STATUS, value);
    check("loss flag clears on a written one", !value[1]);

    // SHORT GAP AT A NEW PHASE
    cycles(200);
    clear_trace();
    stop_reference(3000.0);
    circuits.offset = 2;
    cycles(4);
    check("short gap drops lock", !lock);
    wait_lock(600, taken);
    read_register(STATUS, value);
    check("short gap relocks without a loss flag", taken > 0 && !value[1] && !visited[S_RECOVER]);

    // LONG STOP WITH 1.5 % DRIFT
    cycles(200);
    clear_trace();
    stop_reference(500000.0);
    circuits.drift = 0.015;
    cycles(10);
    check("long stop drops lock", !lock);
    wait_lock(6000, taken);
    $display("long stop with 1.5 %% drift: lock again after %0d cycles, band %0d trim %0d", taken, band, trim);
    check("lock after a long stop with drift", taken > 0);
    check("the trim walks to a drift within its reach", !visited[S_BAND] && band == stopped_band
          && trim < stopped_trim);
    cycles(500);
    check("lock holds after drift", lock);

    // REFERENCE CHANGE OF 1.5 %
    restart();
    wait_lock(1300, taken);
    cycles(100);
    held_band = band;
    held_trim = trim;
    clear_trace();
    set_reference(507.5);
    cycles(50);
    check("reference change drops lock", lock_dropped && !lock);
    wait_lock(6000, taken);
    $display("reference change of 1.5 %%: lock after %0d cycles, band %0d trim %0d", taken, band, trim);
    check("lock after a reference change", taken > 0);
    check("the trim walks up to a faster reference", !visited[S_BAND] && band == held_band && trim > held_trim);
    cycles(500);
    check("lock holds after the change", lock);

    // FREQUENCY ERROR BEYOND THE WINDOW
    // the ring drifts 0.6 % fast inside the stand-in's lock range, where every window still counts 512
    restart();
    wait_lock(1300, taken);
    clear_trace();
    walk_checks = 0;
    circuits.drift = 0.006;
    wait_unlock(20, taken);
    $display("drift beyond the window: lock low after %0d cycles", taken);
    check("a sample beyond the window drops lock", taken > 0 && taken <= 4);
    wait_lock(1000, taken);
    $display("drift beyond the window: lock again after %0d cycles, ratio %f", taken, circuits.ratio());
    check("the walk brings the ring back", taken > 0 && circuits.ratio() < 1.001 && circuits.ratio() > 0.999
          && !visited[S_BAND]);
    check("the walk runs bypassed and its last reversal is not counted", walk_checks > 0 && walk_misses == 0);
    lock_dropped = 1'b0;
    cycles(1000);
    check("lock holds after the walk", lock && !lock_dropped);

    // FREQUENCY ERROR INSIDE THE WINDOW
    // 0.2 % keeps every sample inside the window, so only the one-sign run ends the lock
    restart();
    wait_lock(1300, taken);
    cycles(200);
    clear_trace();
    circuits.drift = 0.002;
    wait_unlock(700, taken);
    $display("drift inside the window: lock low after %0d cycles", taken);
    check("a one-sign run of 512 drops lock", taken >= 512 && taken <= 516);
    wait_lock(1000, taken);
    check("relock after the run", taken > 0 && circuits.ratio() < 1.001 && circuits.ratio() > 0.999
          && !visited[S_BAND]);
    lock_dropped = 1'b0;
    cycles(1000);
    check("lock holds after the run", lock && !lock_dropped);

    // WINDOW MISSED IN LOCK
    // with the window too wide to trip, a window that misses 512 ends the lock before the run does
    restart();
    wait_lock(1300, taken);
    circuits.window = 0.01;
    circuits.drift = 0.006;
    cycles(100);
    check("a held ring inside the window keeps lock", lock && circuits.ratio() > 1.005);
    circuits.count_offset = 1;
    cycles(70);
    circuits.count_offset = 0;
    check("a window missed in lock drops it", !lock);
    wait_lock(1000, taken);
    $display("window missed in lock: lock again after %0d cycles, ratio %f", taken, circuits.ratio());
    check("a window missed in lock walks the trim back", taken > 0 && circuits.ratio() < 1.001
          && circuits.ratio() > 0.999);
    circuits.window = 0.003;

    // RELOCK TIMER
    // the divider slips every 60 cycles on a ring with no frequency error, so lock never returns
    restart();
    wait_lock(1300, taken);
    clear_trace();
    taken = 0;
    while (taken < 3000 && !visited[S_BAND]) begin
      @(posedge clk);
      circuits.offset = 3;
      cycles(59);
      taken += 60;
    end
    $display("repeated misalignment: band search after %0d cycles", taken);
    check("repeated misalignment ends in a band search after the relock timer", visited[S_BAND]
          && taken >= 1020 && !lock);
    wait_lock(1300, taken);
    check("lock after the band search", taken > 0);

    // TRIM AT AN END WHILE UNLOCKED
    // the stand-in's lock range is widened so that only the trim end can end this
    restart();
    wait_lock(1300, taken);
    circuits.lock_range = 1.0;
    write_register(GAINS, 8'h00);
    clear_trace();
    circuits.count_offset = -1;
    circuits.force_slow_sample = 1'b1;
    for (int i = 0; i < 400 && !visited[S_BAND]; i++) cycles(1);
    check("trim end with lock lost restarts the band search", visited[S_BAND] && trim == 9'd256);
    circuits.count_offset = 0;
    circuits.force_slow_sample = 1'b0;
    circuits.lock_range = 0.008;
    write_register(GAINS, 8'h95);
    wait_lock(1300, taken);
    check("lock after the trim end", taken > 0);

    // MONITOR
    restart();
    wait_lock(1300, taken);
    circuits.count_offset = 2;
    cycles(140);
    read_register(COUNT_HIGH, value);
    check("two counts off drop lock without a frequency flag", !lock && !value[7]);
    circuits.count_offset = -3;
    cycles(140);
    read_register(COUNT_HIGH, value);
    check("three counts off raise the frequency flag", !lock && value[7]);
    write_register(THRESHOLD, 8'd3);
    cycles(140);
    read_register(COUNT_HIGH, value);
    check("threshold register", !value[7]);
    circuits.count_offset = 0;
    wait_lock(400, taken);
    check("lock returns with exact counts", taken > 0);

    // OVERRIDES
    write_register(BAND, 8'd12);
    write_register(TRIM_LOW, 8'h34);
    write_register(TRIM_HIGH, 8'h01);
    write_register(CONTROL, 8'h3f);
    cycles(2);
    check("band and trim overrides", band == 5'd12 && trim == 9'h134 && bypass);
    write_register(CONTROL, 8'h30);
    cycles(2);
    check("disable", !bias_en && !inj_en && !lock && dut.state == 3'd0);
    write_register(CONTROL, 8'h31);
    wait_lock(1300, taken);
    check("enable restarts to lock", taken > 0);

    // CALIBRATION FAILURE
    restart();
    circuits.fastest_ghz = 3.0;
    cycles(1300);
    read_register(STATUS, value);
    check("calibration failure", dut.state == S_FAIL && value[2] && value[7:5] == S_FAIL);
    check("failure leaves lock low and injection off", !lock && !inj_en);
    cycles(500);
    check("failure holds", dut.state == S_FAIL && !lock);

    // band 31 is 10 % fast and band 0 at most 2.6 times the target, as far as a ring can go
    restart();
    circuits.band_ratio = 0.97;
    circuits.fastest_ghz = 4.0 * 1.10 / (0.97 ** 31);
    cycles(1300);
    check("calibration failure at the fast end", dut.state == S_FAIL && !lock);

    // LOSS OF REFERENCE DURING THE BAND SEARCH
    restart();
    cycles(120);
    stop_reference(50000.0);
    cycles(10);
    check("loss of reference restarts the band search", dut.state == S_BAND && dut.sequencer.bit_index == 3'd4);
    wait_lock(1300, taken);
    check("lock after a loss of reference in the band search", taken > 0 && band == 5'd8);

    // END BAND WITHOUT FAILURE
    restart();
    circuits.fastest_ghz = 4.1;
    wait_lock(1300, taken);
    check("end band code alone is no failure", taken > 0 && band == 5'd0);

    // NEIGHBOURING BAND FOR REACH
    // band 7 is 4 % fast at mid trim and band 8 is 5.4 % slow, so neither keeps
    // 98 codes either way and the search keeps band 7 after trying band 8
    restart();
    circuits.band_ratio = 0.91;
    circuits.fastest_ghz = 4.0 * 1.04 / (0.91 ** 7);
    wait_lock(2200, taken);
    $display("band step 9 %%: lock after %0d cycles, band %0d trim %0d", taken, band, trim);
    check("wide band step locks", taken > 0);
    check("fine search tried the neighbouring band", fine_bands[8] && fine_bands[7]);
    check("the result with more reach is kept", band == 5'd7 && trim < 9'd98);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
