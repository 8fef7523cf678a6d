// Window timing of the ring counter for the searches and the lock monitor.
`timescale 1ps / 1fs

module frequency_monitor #(
  parameter int SETTLE_CYCLES = 8,  // a code change settles while the counter is cleared
  parameter int READ_CYCLES = 2     // closed window to count read
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,           // 0 idle, 1 search, 2 watch
  input  logic [1:0]  length,         // search window: 0 = 16, 1 = 64, 2 = 128 cycles
  input  logic [10:0] cnt,
  input  logic [7:0]  threshold,
  input  logic        restart,        // drop the window in progress and the history
  input  logic        clear_history,
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic        done,           // cnt holds a closed window in this cycle
  output logic [10:0] count,          // latest window read
  output logic        windows_good,   // the two latest watch windows counted exactly 512
  output logic        last_window_good,  // the latest watch window counted exactly 512
  output logic        windows_slow,   // the two latest watch windows counted under 512
  output logic        windows_fast,   // the two latest watch windows counted over 512
  output logic        frequency_flag
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] WATCH = 2'd2;

  localparam logic [1:0] CLEAR = 2'd0;
  localparam logic [1:0] OPEN = 2'd1;
  localparam logic [1:0] CLOSE = 2'd2;

  localparam logic [10:0] LOCKED_COUNT = 11'd512;

  logic [1:0] phase;
  logic [6:0] timer;
  logic [1:0] mode_seen;
  logic [1:0] good_windows;
  logic [1:0] slow_windows;
  logic [1:0] fast_windows;

  // WINDOW LENGTHS
  logic [6:0] settle_timer;
  logic [6:0] open_timer;

  always_comb begin
    settle_timer = (mode == WATCH) ? 7'd0 : 7'(SETTLE_CYCLES - 1);
    if (mode == WATCH) open_timer = 7'd63;
    else begin
      case (length)
        2'd0:    open_timer = 7'd15;
        2'd1:    open_timer = 7'd63;
        default: open_timer = 7'd127;
      endcase
    end
  end

  assign done = (mode_seen != IDLE) && (mode == mode_seen) && (phase == CLOSE) && (timer == 7'd0);

  // WINDOW ERROR
  logic [10:0] error;

  assign error = (cnt > LOCKED_COUNT) ? cnt - LOCKED_COUNT : LOCKED_COUNT - cnt;

  // SEQUENCE
  logic [1:0] next_phase;
  logic [6:0] next_timer;

  always_comb begin
    next_phase = phase;
    next_timer = timer;
    if (mode == IDLE) begin
      next_phase = CLEAR;
      next_timer = 7'd0;
    end else if (mode != mode_seen || restart) begin
      next_phase = CLEAR;
      next_timer = settle_timer;
    end else if (timer != 7'd0) begin
      next_timer = timer - 7'd1;
    end else begin
      case (phase)
        CLEAR: begin
          next_phase = OPEN;
          next_timer = open_timer;
        end
        OPEN: begin
          next_phase = CLOSE;
          next_timer = 7'(READ_CYCLES - 1);
        end
        default: begin
          next_phase = CLEAR;
          next_timer = settle_timer;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= CLEAR;
      timer <= 7'd0;
      mode_seen <= IDLE;
      cnt_en <= 1'b0;
      cnt_clr <= 1'b1;
      count <= 11'd0;
      good_windows <= 2'd0;
      slow_windows <= 2'd0;
      fast_windows <= 2'd0;
      frequency_flag <= 1'b0;
    end else begin
      phase <= next_phase;
      timer <= next_timer;
      mode_seen <= mode;
      cnt_en <= (mode != IDLE) && (next_phase == OPEN);
      cnt_clr <= (mode == IDLE) || (next_phase == CLEAR);

      if (done) count <= cnt;

      // LOCK HISTORY
      if (mode != WATCH || restart || clear_history) good_windows <= 2'd0;
      else if (done) begin
        if (cnt != LOCKED_COUNT) good_windows <= 2'd0;
        else if (good_windows != 2'd2) good_windows <= good_windows + 2'd1;
      end

      // DIRECTION OF ERROR
      // a misalignment leaves these, because a slipping ring misaligns every few cycles
      if (mode != WATCH || restart) begin
        slow_windows <= 2'd0;
        fast_windows <= 2'd0;
      end else if (done) begin
        slow_windows <= (cnt < LOCKED_COUNT) ? ((slow_windows == 2'd2) ? 2'd2 : slow_windows + 2'd1) : 2'd0;
        fast_windows <= (cnt > LOCKED_COUNT) ? ((fast_windows == 2'd2) ? 2'd2 : fast_windows + 2'd1) : 2'd0;
      end

      // FREQUENCY FLAG
      if (mode != WATCH) frequency_flag <= 1'b0;
      else if (done) frequency_flag <= {3'd0, threshold} < error;
    end
  end

  assign windows_good = good_windows == 2'd2;
  assign last_window_good = good_windows != 2'd0;
  assign windows_slow = slow_windows == 2'd2;
  assign windows_fast = fast_windows == 2'd2;

endmodule
