// Reference-domain logic of the injection-locked multiplier.
`timescale 1ps / 1fs

module sumilo_logic #(
  parameter logic [3:0] ALIGNED_STATE = 4'b1110,  // div_state of an aligned divider
  parameter int RELOCK_CYCLES = 1024,
  parameter logic [3:0] WALK_SHIFT = 4'd2,  // step of the relock walk, 2^-shift LSB
  parameter int TRIM_MARGIN = 98,
  parameter int RUN_LIMIT = 512    // one-sign run in tracking gear taken as a frequency error
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div8,
  input  logic        bb_sample,     // 1 = ring fast
  input  logic        bb_early,      // 1 = ring fast beyond the window
  input  logic        bb_late,       // 0 = ring slow beyond the window
  input  logic [3:0]  div_state,
  input  logic [10:0] cnt,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [4:0]  band,
  output logic [8:0]  trim,
  output logic        inj_en,
  output logic [1:0]  inj_strength,
  output logic        div_rst,
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic        bias_en,
  output logic        bypass,
  output logic [3:0]  sample_delay,
  output logic        lock,
  output logic [7:0]  reg_rdata
);

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // REGISTERS
  logic        enable;
  logic        band_override;
  logic        trim_override;
  logic        bypass_override;
  logic [4:0]  band_value;
  logic [8:0]  trim_value;
  logic [3:0]  acquire_shift;
  logic [3:0]  track_shift;
  logic [7:0]  threshold;
  logic        lost_report;
  logic        calibration_fail;
  logic        misalign_event;
  logic [2:0]  state;
  logic [10:0] count;
  logic        frequency_flag;
  logic        acc_at_end;

  register_block registers (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_we           (reg_we),
    .reg_rdata        (reg_rdata),
    .enable           (enable),
    .band_override    (band_override),
    .trim_override    (trim_override),
    .bypass_override  (bypass_override),
    .inj_strength     (inj_strength),
    .sample_delay     (sample_delay),
    .band_value       (band_value),
    .trim_value       (trim_value),
    .acquire_shift    (acquire_shift),
    .track_shift      (track_shift),
    .threshold        (threshold),
    .lock             (lock),
    .lost_event       (lost_report),
    .calibration_fail (calibration_fail),
    .misalign_event   (misalign_event),
    .trim_at_end      (acc_at_end || calibration_fail),
    .state            (state),
    .band             (band),
    .trim             (trim),
    .count            (count),
    .frequency_flag   (frequency_flag)
  );

  // LOSS OF REFERENCE
  logic lost;
  logic lost_event;

  reference_loss_detector reference_loss (
    .clk        (clk),
    .rst_n      (rst_sync_n),
    .rst_in_n   (rst_n),
    .div8       (div8),
    .lost       (lost),
    .lost_event (lost_event)
  );

  // FREQUENCY MONITOR
  logic [1:0] monitor_mode;
  logic [1:0] monitor_length;
  logic       count_done;
  logic       windows_good;
  logic       last_window_good;
  logic       windows_slow;
  logic       windows_fast;

  frequency_monitor monitor (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .mode             (monitor_mode),
    .length           (monitor_length),
    .cnt              (cnt),
    .threshold        (threshold),
    .restart          (lost_event),
    .clear_history    (misalign_event),
    .cnt_en           (cnt_en),
    .cnt_clr          (cnt_clr),
    .done             (count_done),
    .count            (count),
    .windows_good     (windows_good),
    .last_window_good (last_window_good),
    .windows_slow     (windows_slow),
    .windows_fast     (windows_fast),
    .frequency_flag   (frequency_flag)
  );

  // SEQUENCER
  logic [4:0] band_code;
  logic [8:0] search_trim;
  logic       use_search_trim;
  logic       sequencer_bypass;
  logic       acc_tracking;
  logic       acc_sample;
  logic       acc_enable;
  logic       acc_auto_gear;
  logic       acc_load;
  logic       acc_walk;

  start_sequencer #(
    .ALIGNED_STATE (ALIGNED_STATE),
    .RELOCK_CYCLES (RELOCK_CYCLES),
    .TRIM_MARGIN   (TRIM_MARGIN),
    .RUN_LIMIT     (RUN_LIMIT)
  ) sequencer (
    .clk              (clk),
    .rst_n            (rst_sync_n),
    .enable           (enable),
    .band_override    (band_override),
    .trim_override    (trim_override),
    .bb_sample        (bb_sample),
    .bb_early         (bb_early),
    .bb_late          (bb_late),
    .div_state        (div_state),
    .band_code        (band_code),
    .search_trim      (search_trim),
    .use_search_trim  (use_search_trim),
    .inj_en           (inj_en),
    .bypass           (sequencer_bypass),
    .div_rst          (div_rst),
    .bias_en          (bias_en),
    .count_done       (count_done),
    .cnt              (cnt),
    .windows_good     (windows_good),
    .last_window_good (last_window_good),
    .windows_slow     (windows_slow),
    .windows_fast     (windows_fast),
    .monitor_mode     (monitor_mode),
    .monitor_length   (monitor_length),
    .lost             (lost),
    .lost_event       (lost_event),
    .lost_report      (lost_report),
    .acc_tracking     (acc_tracking),
    .acc_at_end       (acc_at_end),
    .acc_sample       (acc_sample),
    .acc_enable       (acc_enable),
    .acc_auto_gear    (acc_auto_gear),
    .acc_load         (acc_load),
    .acc_walk         (acc_walk),
    .state            (state),
    .lock             (lock),
    .calibration_fail (calibration_fail),
    .misalign_event   (misalign_event)
  );

  // TRACKING ACCUMULATOR
  logic [8:0] acc_trim;
  logic [3:0] acquire_shift_used;

  assign acquire_shift_used = (acc_walk && acquire_shift > WALK_SHIFT) ? WALK_SHIFT : acquire_shift;

  tracking_accumulator accumulator (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .sample        (acc_sample),
    .enable        (acc_enable),
    .gear          (1'b0),
    .auto_gear     (acc_auto_gear),
    .acquire_shift (acquire_shift_used),
    .track_shift   (track_shift),
    .hold          (1'b0),
    .load          (acc_load),
    .preset        (trim_override ? trim_value : search_trim),
    .trim          (acc_trim),
    .at_end        (acc_at_end),
    .tracking      (acc_tracking)
  );

  // CODES TO THE CIRCUITS
  always_comb begin
    band = band_override ? band_value : band_code;
    if (trim_override) trim = trim_value;
    else if (use_search_trim) trim = search_trim;
    else trim = acc_trim;
    bypass = sequencer_bypass || bypass_override;
  end

endmodule
