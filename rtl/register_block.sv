// Control and status registers on the reference clock.
`timescale 1ps / 1fs

module register_block #(
  parameter logic [3:0] RESET_SAMPLE_DELAY = 4'd8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,

  // control
  output logic        enable,
  output logic        band_override,
  output logic        trim_override,
  output logic        bypass_override,
  output logic [1:0]  inj_strength,
  output logic [3:0]  sample_delay,
  output logic [4:0]  band_value,
  output logic [8:0]  trim_value,
  output logic [3:0]  acquire_shift,
  output logic [3:0]  track_shift,
  output logic [7:0]  threshold,

  // status
  input  logic        lock,
  input  logic        lost_event,
  input  logic        calibration_fail,
  input  logic        misalign_event,
  input  logic        trim_at_end,
  input  logic [2:0]  state,
  input  logic [4:0]  band,
  input  logic [8:0]  trim,
  input  logic [10:0] count,
  input  logic        frequency_flag
);

  // ADDRESSES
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

  logic [7:0] control;
  logic [7:0] gains;
  logic       lost_seen;
  logic       misalign_seen;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= 8'h31;
      sample_delay <= RESET_SAMPLE_DELAY;
      band_value <= 5'd16;
      trim_value <= 9'd256;
      gains <= 8'h95;
      threshold <= 8'd2;
      lost_seen <= 1'b0;
      misalign_seen <= 1'b0;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          CONTROL:      control <= {2'b00, reg_wdata[5:0]};
          SAMPLE_DELAY: sample_delay <= reg_wdata[3:0];
          BAND:         band_value <= reg_wdata[4:0];
          TRIM_LOW:     trim_value[7:0] <= reg_wdata;
          TRIM_HIGH:    trim_value[8] <= reg_wdata[0];
          GAINS:        gains <= reg_wdata;
          THRESHOLD:    threshold <= reg_wdata;
          default:      ;
        endcase
      end

      // sticky flags clear on a written one, and a new event wins
      if (reg_we && reg_addr == STATUS && reg_wdata[1]) lost_seen <= 1'b0;
      if (lost_event) lost_seen <= 1'b1;
      if (reg_we && reg_addr == STATUS && reg_wdata[3]) misalign_seen <= 1'b0;
      if (misalign_event) misalign_seen <= 1'b1;
    end
  end

  assign enable = control[0];
  assign band_override = control[1];
  assign trim_override = control[2];
  assign bypass_override = control[3];
  assign inj_strength = control[5:4];
  assign acquire_shift = gains[3:0];
  assign track_shift = gains[7:4];

  // READS
  logic [7:0] trim_low;
  logic       trim_high;
  logic [7:0] count_low;
  logic [2:0] count_high;

  assign trim_low = trim[7:0];
  assign trim_high = trim[8];
  assign count_low = count[7:0];
  assign count_high = count[10:8];

  always_comb begin
    case (reg_addr)
      CONTROL:      reg_rdata = control;
      SAMPLE_DELAY: reg_rdata = {4'd0, sample_delay};
      BAND:         reg_rdata = {3'd0, band};
      TRIM_LOW:     reg_rdata = trim_low;
      TRIM_HIGH:    reg_rdata = {7'd0, trim_high};
      GAINS:        reg_rdata = gains;
      THRESHOLD:    reg_rdata = threshold;
      STATUS:       reg_rdata = {state, trim_at_end, misalign_seen, calibration_fail, lost_seen, lock};
      COUNT_LOW:    reg_rdata = count_low;
      COUNT_HIGH:   reg_rdata = {frequency_flag, 4'd0, count_high};
      default:      reg_rdata = 8'd0;
    endcase
  end

endmodule
