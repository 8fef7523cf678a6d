// Start-up sequencer with the band and fine searches, alignment and recovery.
`timescale 1ps / 1fs

module start_sequencer #(
  parameter logic [3:0] ALIGNED_STATE = 4'b1110,
  parameter int RESET_CYCLES = 52,
  parameter int INJECT_CYCLES = 32,
  parameter int ALIGN_CYCLES = 16,
  parameter int FINAL_SETTLE_CYCLES = 8,
  parameter int RECOVER_CYCLES = 32,
  parameter int RELOCK_CYCLES = 1024,  // from a realignment to lock, else a new band search
  parameter int TRIM_MARGIN = 98,      // trim codes kept either way, 2.3 % at 0.0235 % a code
  // Tracking's dither and thermal drift make one-sign runs under about 80 samples, and the walk back after
  // acquisition's overshoot makes up to about 410, so a run of 512 is a frequency error of its own.
  parameter int RUN_LIMIT = 512
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        band_override,
  input  logic        trim_override,

  // circuits
  input  logic        bb_sample,
  input  logic        bb_early,
  input  logic        bb_late,
  input  logic [3:0]  div_state,
  output logic [4:0]  band_code,
  output logic [8:0]  search_trim,
  output logic        use_search_trim,
  output logic        inj_en,
  output logic        bypass,
  output logic        div_rst,
  output logic        bias_en,

  // monitor
  input  logic        count_done,
  input  logic [10:0] cnt,
  input  logic        windows_good,
  input  logic        last_window_good,
  input  logic        windows_slow,
  input  logic        windows_fast,
  output logic [1:0]  monitor_mode,
  output logic [1:0]  monitor_length,

  // loss of reference
  input  logic        lost,
  input  logic        lost_event,
  output logic        lost_report,

  // tracking accumulator
  input  logic        acc_tracking,
  input  logic        acc_at_end,
  output logic        acc_sample,
  output logic        acc_enable,
  output logic        acc_auto_gear,
  output logic        acc_load,
  output logic        acc_walk,

  // status
  output logic [2:0]  state,
  output logic        lock,
  output logic        calibration_fail,
  output logic        misalign_event
);

  // STATES
  localparam logic [2:0] RESET = 3'd0;
  localparam logic [2:0] BAND = 3'd1;
  localparam logic [2:0] FINE = 3'd2;
  localparam logic [2:0] INJECT = 3'd3;
  localparam logic [2:0] ALIGN = 3'd4;
  localparam logic [2:0] TRACK = 3'd5;
  localparam logic [2:0] RECOVER = 3'd6;
  localparam logic [2:0] FAIL = 3'd7;

  localparam logic [1:0] MONITOR_IDLE = 2'd0;
  localparam logic [1:0] MONITOR_SEARCH = 2'd1;
  localparam logic [1:0] MONITOR_WATCH = 2'd2;

  localparam logic [10:0] BAND_TARGET = 11'd128;
  localparam logic [10:0] COARSE_TARGET = 11'd512;
  localparam logic [10:0] FINAL_TARGET = 11'd1024;
  localparam logic [10:0] LOCKED_COUNT = 11'd512;
  localparam logic [4:0] MID_BAND = 5'd16;
  localparam logic [6:0] MID_FINE = 7'd64;
  localparam logic [8:0] LOW_REACH = 9'(TRIM_MARGIN);
  localparam logic [8:0] HIGH_REACH = 9'(511 - TRIM_MARGIN);
  localparam int RUN_BITS = $clog2(RUN_LIMIT + 1);
  localparam logic [RUN_BITS-1:0] RUN_FULL = RUN_BITS'(RUN_LIMIT - 1);

  logic [5:0]  timer;
  logic [2:0]  bit_index;
  logic        neighbour;       // counting the band beside the search result
  logic        finishing;       // final codes settle while still bypassed
  logic [4:0]  trial_band;
  logic [10:0] trial_error;
  logic [6:0]  fine_code;
  logic        retried;         // the fine search has moved once to a neighbouring band
  logic [4:0]  first_band;
  logic [6:0]  first_fine;
  logic        relocking;
  logic [11:0] relock_timer;
  logic        walking;         // no reversal of the sample since the count last led the walk
  logic        walk_seen;
  logic        walk_sign;
  logic        gear_restart;    // one cycle of acquisition gear forced after a missed window or a frequency error
  logic [1:0]  sample_pipe;
  logic [1:0]  early_pipe;
  logic [1:0]  late_pipe;
  logic [1:0]  valid_pipe;
  logic [RUN_BITS-1:0] run_length;  // accepted samples of one sign in tracking gear
  logic        run_sign;

  // DECODES
  logic aligned;
  logic injecting;
  logic searching;

  assign aligned = div_state == ALIGNED_STATE;
  assign injecting = state == INJECT || state == ALIGN || state == TRACK || state == RECOVER;
  assign searching = state == BAND || state == FINE;

  assign search_trim = {fine_code, 2'b00};
  assign use_search_trim = state == RESET || searching || state == FAIL
                           || (state == INJECT && timer == 6'(INJECT_CYCLES - 1));
  assign bias_en = enable;

  always_comb begin
    if (injecting) monitor_mode = MONITOR_WATCH;
    else if (searching) monitor_mode = MONITOR_SEARCH;
    else monitor_mode = MONITOR_IDLE;
    if (state == BAND) monitor_length = 2'd0;
    else if (bit_index >= 3'd2) monitor_length = 2'd1;
    else monitor_length = 2'd2;
  end

  // SAMPLES INTO THE ACCUMULATOR
  // Samples wait two cycles so that those taken before a loss of reference reaches
  // this domain, or before a misaligned pattern is seen, are dropped.
  logic sample_good;
  logic valid_first;
  logic sample_enable;
  logic delayed_sample;

  assign sample_good = aligned && !lost;
  assign valid_first = valid_pipe[0];
  assign sample_enable = state == TRACK && valid_pipe[1] && sample_good;
  assign delayed_sample = sample_pipe[1];

  // FREQUENCY ERROR IN TRACKING
  // Either a sample outside the window of the two extra flops, or a one-sign run that tracking's own
  // dither never makes. Both count only accepted samples in tracking gear.
  logic tracked_sample;
  logic window_trip;
  logic run_trip;
  logic frequency_event;

  assign tracked_sample = sample_enable && acc_tracking && !trim_override;
  assign window_trip = early_pipe[1] || !late_pipe[1];
  assign run_trip = run_length == RUN_FULL && delayed_sample == run_sign;
  assign frequency_event = tracked_sample && (window_trip || run_trip);

  // RELOCK WALK
  // A ring that slips is misaligned too often to give aligned samples, so after a realignment the trim first
  // follows the window counts while two in a row are off the same way. The sample then steers it at the same
  // larger step until the sample reverses once. The relock timer stays at zero through both.
  logic count_walk;
  logic restart_relock;

  assign count_walk = relocking && (state == ALIGN || state == TRACK) && (windows_slow || windows_fast);
  assign restart_relock = count_walk || (walking && last_window_good);

  assign acc_sample = count_walk ? windows_fast : delayed_sample;
  assign acc_enable = sample_enable || count_walk;
  // the walk keeps the automatic gear off, so the reversal that ends it does not count toward the gear change
  assign acc_auto_gear = state == TRACK && !acc_walk && !gear_restart;
  assign acc_load = use_search_trim || trim_override;
  assign acc_walk = relocking && (count_walk || walking);

  // EVENTS
  logic relock_expired;
  logic lost_trim;

  assign lost_report = lost_event && state != RESET;
  assign misalign_event = state == TRACK && !aligned && !lost_event;
  assign relock_expired = relocking && relock_timer == 12'(RELOCK_CYCLES - 1);
  assign lost_trim = state == TRACK && acc_at_end && !lock;

  // COUNT ERRORS
  logic [10:0] band_error;
  logic [10:0] fine_target;
  logic [10:0] fine_error;
  logic        band_fast;
  logic        fine_fast;

  assign band_error = (cnt > BAND_TARGET) ? cnt - BAND_TARGET : BAND_TARGET - cnt;
  assign band_fast = cnt >= BAND_TARGET;
  assign fine_target = (bit_index >= 3'd2) ? COARSE_TARGET : FINAL_TARGET;
  assign fine_error = (cnt > fine_target) ? cnt - fine_target : fine_target - cnt;
  assign fine_fast = cnt > fine_target;

  // FINE SEARCH RESULT
  logic [6:0] fine_next;
  logic       fine_finished;
  logic [8:0] fine_trim;
  logic       fine_low;
  logic       fine_high;
  logic       fine_at_end;
  logic       can_slow;
  logic       can_speed;

  always_comb begin
    fine_next = fine_code;
    fine_finished = 1'b0;
    if (bit_index <= 3'd1 && fine_error <= 11'd1) fine_finished = 1'b1;
    else begin
      fine_next[bit_index] = !fine_fast;
      if (bit_index == 3'd0) fine_finished = 1'b1;
      else fine_next[bit_index - 3'd1] = 1'b1;
    end
  end

  assign fine_trim = {fine_next, 2'b00};
  assign fine_low = fine_trim < LOW_REACH;
  assign fine_high = fine_trim > HIGH_REACH;
  assign can_slow = !retried && !band_override && band_code != 5'd31;
  assign can_speed = !retried && !band_override && band_code != 5'd0;

  // after a move to the neighbouring band, the result with more reach either way is kept
  logic [6:0] first_reach;
  logic [6:0] second_reach;
  logic       keep_first;
  logic [4:0] kept_band;
  logic [6:0] kept_fine;

  assign first_reach = first_fine[6] ? ~first_fine : first_fine;
  assign second_reach = fine_next[6] ? ~fine_next : fine_next;
  assign keep_first = retried && first_reach > second_reach;
  assign kept_band = keep_first ? first_band : band_code;
  assign kept_fine = keep_first ? first_fine : fine_next;
  assign fine_at_end = kept_fine == 7'd0 || kept_fine == 7'd127;

  // NEXT STATE
  logic [2:0]  next_state;
  logic [5:0]  next_timer;
  logic [2:0]  next_bit_index;
  logic        next_neighbour;
  logic        next_finishing;
  logic [4:0]  next_trial_band;
  logic [10:0] next_trial_error;
  logic [4:0]  next_band_code;
  logic [6:0]  next_fine_code;
  logic        next_retried;
  logic [4:0]  next_first_band;
  logic [6:0]  next_first_fine;
  logic        next_relocking;
  logic [11:0] next_relock_timer;
  logic        next_walking;
  logic        next_walk_seen;
  logic        next_walk_sign;
  logic        next_gear_restart;
  logic [1:0]  next_valid_pipe;
  logic [RUN_BITS-1:0] next_run_length;
  logic        next_run_sign;
  logic        next_div_rst;
  logic        next_lock;
  logic        next_calibration_fail;

  always_comb begin
    next_state = state;
    next_timer = timer;
    next_bit_index = bit_index;
    next_neighbour = neighbour;
    next_finishing = finishing;
    next_trial_band = trial_band;
    next_trial_error = trial_error;
    next_band_code = band_code;
    next_fine_code = fine_code;
    next_retried = retried;
    next_first_band = first_band;
    next_first_fine = first_fine;
    next_relocking = relocking;
    next_relock_timer = relocking ? relock_timer + 12'd1 : relock_timer;
    next_walking = walking;
    next_walk_seen = walk_seen;
    next_walk_sign = walk_sign;
    next_gear_restart = 1'b0;

    // relock timer and walk
    if (relocking && restart_relock) next_relock_timer = 12'd0;
    if (count_walk) begin
      next_walking = 1'b1;
      next_walk_seen = 1'b0;
    end else if (sample_enable) begin
      next_walk_seen = 1'b1;
      next_walk_sign = delayed_sample;
      if (walk_seen && delayed_sample != walk_sign) next_walking = 1'b0;
    end
    next_run_length = run_length;
    next_run_sign = run_sign;
    if (!acc_tracking) next_run_length = '0;
    else if (tracked_sample) begin
      next_run_sign = delayed_sample;
      next_run_length = (run_length != '0 && delayed_sample == run_sign) ? run_length + 1'b1 : RUN_BITS'(1);
    end
    next_valid_pipe = 2'b00;
    next_div_rst = 1'b0;
    next_lock = 1'b0;
    next_calibration_fail = calibration_fail;

    if (!enable) begin
      next_state = RESET;
      next_timer = 6'(RESET_CYCLES - 1);
      next_band_code = MID_BAND;
      next_fine_code = MID_FINE;
      next_relocking = 1'b0;
      next_calibration_fail = 1'b0;
    end else if (lost_event && searching) begin
      start_band_search();
    end else if (lost_event && injecting) begin
      next_state = RECOVER;
      next_timer = 6'(RECOVER_CYCLES - 1);
    end else if (relock_expired || lost_trim) begin
      start_band_search();
    end else begin
      case (state)

        // RESET WAIT
        RESET: begin
          if (timer != 6'd0) next_timer = timer - 6'd1;
          else if (!band_override) start_band_search();
          else if (!trim_override) start_fine_search();
          else start_injection();
        end

        // BAND SEARCH
        BAND: begin
          if (count_done) begin
            if (neighbour) begin
              if (band_error >= trial_error) next_band_code = trial_band;
              if (trim_override) start_injection();
              else start_fine_search();
            end else if (bit_index != 3'd0) begin
              next_band_code[bit_index] = band_fast;
              next_band_code[bit_index - 3'd1] = 1'b1;
              next_bit_index = bit_index - 3'd1;
            end else if (band_fast && band_code == 5'd31) begin
              if (trim_override) start_injection();
              else start_fine_search();
            end else begin
              next_trial_band = band_code;
              next_trial_error = band_error;
              next_band_code = band_fast ? band_code + 5'd1 : band_code - 5'd1;
              next_neighbour = 1'b1;
            end
          end
        end

        // FINE SEARCH
        FINE: begin
          if (finishing) begin
            if (timer != 6'd0) next_timer = timer - 6'd1;
            else start_injection();
          end else if (count_done) begin
            if (!fine_finished) begin
              next_fine_code = fine_next;
              next_bit_index = bit_index - 3'd1;
            end else if ((fine_low && can_slow) || (fine_high && can_speed)) begin
              next_band_code = fine_low ? band_code + 5'd1 : band_code - 5'd1;
              next_retried = 1'b1;
              next_first_band = band_code;
              next_first_fine = fine_next;
              start_fine_search();
            end else begin
              next_band_code = kept_band;
              next_fine_code = kept_fine;
              if (fine_at_end) begin
                next_state = FAIL;
                next_calibration_fail = 1'b1;
              end else begin
                next_finishing = 1'b1;
                next_timer = 6'(FINAL_SETTLE_CYCLES - 1);
              end
            end
          end
        end

        // INJECTION SETTLING
        INJECT, RECOVER: begin
          if (timer != 6'd0) next_timer = timer - 6'd1;
          else start_alignment();
        end

        // ALIGNMENT
        ALIGN: begin
          if (timer != 6'd0) next_timer = timer - 6'd1;
          else next_state = TRACK;
        end

        // TRACKING
        TRACK: begin
          if (!aligned) start_alignment();
          else begin
            next_valid_pipe = {valid_first && sample_good, sample_good};
            next_lock = (acc_tracking || trim_override) && windows_good && !lost && !frequency_event;
            if (next_lock) next_relocking = 1'b0;

            // A window that misses 512 in lock, or a frequency error in tracking gear, restarts acquisition
            // with a relock walk, because a ring that the injection still holds can be far from its tracking
            // point with every later window at 512.
            if ((lock && count_done && cnt != LOCKED_COUNT) || frequency_event) begin
              start_relock();
              next_gear_restart = 1'b1;
            end
          end
        end

        // CALIBRATION FAILURE
        default: ;
      endcase
    end
  end

  // STATE ENTRIES
  function automatic void start_band_search();
    next_state = BAND;
    next_bit_index = 3'd4;
    next_neighbour = 1'b0;
    next_band_code = MID_BAND;
    next_fine_code = MID_FINE;
    next_retried = 1'b0;
    next_relocking = 1'b0;
    next_calibration_fail = 1'b0;
  endfunction

  function automatic void start_fine_search();
    next_state = FINE;
    next_finishing = 1'b0;
    next_bit_index = 3'd6;
    next_fine_code = MID_FINE;
  endfunction

  function automatic void start_injection();
    next_state = INJECT;
    next_timer = 6'(INJECT_CYCLES - 1);
  endfunction

  function automatic void start_alignment();
    next_state = ALIGN;
    next_timer = 6'(ALIGN_CYCLES - 1);
    next_div_rst = 1'b1;
    if (!relocking && (state == TRACK || state == RECOVER)) start_relock();
  endfunction

  function automatic void start_relock();
    next_relocking = 1'b1;
    next_relock_timer = 12'd0;
    next_walking = 1'b1;
    next_walk_seen = 1'b0;
  endfunction

  // injection and bypass are registered from the next state, so that no state change can glitch them
  logic next_injecting;
  logic next_walk_bypass;

  // The walk keeps the starving filter bypassed, because through the filter the ring trails the code by about
  // 8 codes and lock could return on a ring that then drifts away.
  assign next_walk_bypass = next_relocking && next_walking && (next_state == ALIGN || next_state == TRACK);

  assign next_injecting = next_state == INJECT || next_state == ALIGN || next_state == TRACK
                          || next_state == RECOVER;

  // STATE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= RESET;
      timer <= 6'(RESET_CYCLES - 1);
      bit_index <= 3'd4;
      neighbour <= 1'b0;
      finishing <= 1'b0;
      trial_band <= MID_BAND;
      trial_error <= 11'd0;
      band_code <= MID_BAND;
      fine_code <= MID_FINE;
      retried <= 1'b0;
      first_band <= MID_BAND;
      first_fine <= MID_FINE;
      relocking <= 1'b0;
      relock_timer <= 12'd0;
      walking <= 1'b0;
      walk_seen <= 1'b0;
      walk_sign <= 1'b0;
      gear_restart <= 1'b0;
      sample_pipe <= 2'b00;
      early_pipe <= 2'b00;
      late_pipe <= 2'b11;
      valid_pipe <= 2'b00;
      run_length <= '0;
      run_sign <= 1'b0;
      div_rst <= 1'b0;
      inj_en <= 1'b0;
      bypass <= 1'b1;
      lock <= 1'b0;
      calibration_fail <= 1'b0;
    end else begin
      state <= next_state;
      timer <= next_timer;
      bit_index <= next_bit_index;
      neighbour <= next_neighbour;
      finishing <= next_finishing;
      trial_band <= next_trial_band;
      trial_error <= next_trial_error;
      band_code <= next_band_code;
      fine_code <= next_fine_code;
      retried <= next_retried;
      first_band <= next_first_band;
      first_fine <= next_first_fine;
      relocking <= next_relocking;
      relock_timer <= next_relock_timer;
      walking <= next_walking;
      walk_seen <= next_walk_seen;
      walk_sign <= next_walk_sign;
      gear_restart <= next_gear_restart;
      sample_pipe <= {sample_pipe[0], bb_sample};
      early_pipe <= {early_pipe[0], bb_early};
      late_pipe <= {late_pipe[0], bb_late};
      valid_pipe <= next_valid_pipe;
      run_length <= next_run_length;
      run_sign <= next_run_sign;
      div_rst <= next_div_rst;
      inj_en <= next_injecting;
      bypass <= !next_injecting || next_walk_bypass;
      lock <= next_lock;
      calibration_fail <= next_calibration_fail;
    end
  end

endmodule
