// Behavioural stand-in for the ring, divider, sampler and counter, at reference-cycle level.
`timescale 1ps / 1fs

module loop_standin #(
  parameter logic [3:0] ALIGNED_STATE = 4'b1110
) (
  input  logic        ref_clk,
  input  logic [4:0]  band,
  input  logic [8:0]  trim,
  input  logic        inj_en,
  input  logic        div_rst,
  input  logic        cnt_en,
  input  logic        cnt_clr,
  input  logic        bias_en,
  output logic        div8,
  output logic        bb_sample,
  output logic        bb_early,
  output logic        bb_late,
  output logic [3:0]  div_state,
  output logic [10:0] cnt
);

  // TUNING
  real fastest_ghz = 6.4;       // band 0 at mid trim
  real band_ratio = 0.94;       // each band code
  real trim_span = 0.12;        // over 512 codes
  real drift = 0.0;             // free-running error added on top
  real reference_mhz = 500.0;
  real lock_range = 0.008;
  real window = 0.003;          // free-running error at either edge of the sampler's window
  int  count_offset = 0;        // added to cnt, to fake a frequency error in lock
  bit  force_slow_sample = 0;

  function automatic real ring_ghz();
    return fastest_ghz * (band_ratio ** band) * (1.0 + trim_span * (real'(trim) - 256.0) / 512.0) * (1.0 + drift);
  endfunction

  function automatic real ratio();
    return ring_ghz() * 1000.0 / (8.0 * reference_mhz);
  endfunction

  // DIVIDER OUTPUT
  initial div8 = 1'b0;
  always begin
    if (bias_en) #(500.0 / ring_ghz() * 8.0 / 2.0) div8 = ~div8;
    else #1000 div8 = 1'b0;
  end

  // LOCK AND SLIPS
  bit  locked = 0;
  int  offset = 5;           // ring cycles by which the divider is off
  real slip_phase = 0.0;     // UI
  real count_phase = 0.37;
  real count_total = 0.0;
  bit  count_known = 0;
  int  slips = 0;

  initial begin
    bb_sample = 1'bx;
    bb_early = 1'bx;
    bb_late = 1'bx;
    div_state = 4'bxxxx;
  end

  always @(negedge ref_clk) begin : falling_edge
    real error;
    error = ratio() - 1.0;

    // injection pull-in or slip
    if (inj_en) begin
      if (error < lock_range && error > -lock_range) begin
        locked = 1;
        slip_phase = 0.0;
      end else begin
        locked = 0;
        slip_phase += 8.0 * error;
        while (slip_phase >= 1.0) begin
          slip_phase -= 1.0;
          offset = (offset + 1) % 8;
          slips++;
        end
        while (slip_phase <= -1.0) begin
          slip_phase += 1.0;
          offset = (offset + 7) % 8;
          slips++;
        end
      end
    end else begin
      locked = 0;
      offset = (offset + 3) % 8;
    end
    if (div_rst) offset = 0;

    // sampler
    // a slipping ring still shows its sign three times in four
    if (force_slow_sample) error = -1.0;
    if (locked || (inj_en && $urandom_range(3) != 0)) begin
      bb_sample = error > 0.0;
      bb_early = error > window;
      bb_late = error > -window;
    end else begin
      bb_sample = 1'($urandom_range(1));
      bb_early = 1'($urandom_range(1));
      bb_late = 1'($urandom_range(1));
    end
    div_state = (offset == 0) ? ALIGNED_STATE : ALIGNED_STATE ^ 4'(offset);

    // monitor counter, enabled from this falling edge to the next
    if (cnt_clr) begin
      count_total = 0.0;
      count_known = 1;
    end else if (cnt_en) count_total += locked ? 8.0 : 8.0 * ratio();
  end

  assign cnt = count_known ? 11'(int'($floor(count_total + count_phase)) + count_offset) : 11'bx;

endmodule
