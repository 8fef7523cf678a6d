// Bang-bang accumulator that steps the ring's fine trim from the sampled sign.
`timescale 1ps / 1fs

module tracking_accumulator #(
  parameter int TRIM_BITS = 9,
  parameter int FRACTION_BITS = 9,
  parameter int RESET_TRIM = 256
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 sample,     // 1 = ring fast
  input  logic                 enable,
  input  logic                 gear,       // 1 = tracking
  input  logic                 auto_gear,
  input  logic [3:0]           acquire_shift,  // step is 2^-shift LSB
  input  logic [3:0]           track_shift,
  input  logic                 hold,
  input  logic                 load,
  input  logic [TRIM_BITS-1:0] preset,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 at_end,
  output logic                 tracking
);

  localparam int WIDTH = TRIM_BITS + FRACTION_BITS;
  localparam logic [WIDTH:0] TOP = {1'b0, {WIDTH{1'b1}}};
  localparam logic [WIDTH:0] UNIT = 1;
  localparam logic [3:0] FINEST = 4'(FRACTION_BITS);

  // the fraction starts at one half, so the code moves only after half an LSB of net samples, never on the first
  localparam logic [FRACTION_BITS-1:0] HALF = {1'b1, {FRACTION_BITS-1{1'b0}}};

  logic [WIDTH-1:0] count;
  logic             last_sample;
  logic             seen_sample;
  logic [1:0]       reversals;

  // GEAR
  logic auto_tracking;
  logic tracking_gear;
  logic reversal;

  assign auto_tracking = reversals == 2'd2;
  assign tracking_gear = auto_gear ? auto_tracking : gear;
  assign reversal = seen_sample && (sample != last_sample);

  // STEP SIZE
  // a shift beyond the fraction is taken as the finest step
  logic [3:0]     shift;
  logic [3:0]     step_position;
  logic [WIDTH:0] step;

  always_comb begin
    shift = tracking_gear ? track_shift : acquire_shift;
    if (shift > FINEST) shift = FINEST;
    step_position = FINEST - shift;
    step = UNIT << step_position;
  end

  // NEXT COUNT
  logic [WIDTH:0]   raised;
  logic [WIDTH:0]   lowered;
  logic [WIDTH-1:0] next_count;
  logic             underflow;
  logic             overflow;
  logic             clipped;

  assign raised = {1'b0, count} + step;
  assign lowered = {1'b0, count} - step;
  assign underflow = lowered[WIDTH];
  assign overflow = raised > TOP;

  // sample high means the ring ran fast, so the trim goes down
  logic [WIDTH-1:0] lowered_count;
  logic [WIDTH-1:0] raised_count;

  assign lowered_count = underflow ? '0 : lowered[WIDTH-1:0];
  assign raised_count = overflow ? TOP[WIDTH-1:0] : raised[WIDTH-1:0];
  assign next_count = sample ? lowered_count : raised_count;
  assign clipped = sample ? underflow : overflow;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= {TRIM_BITS'(RESET_TRIM), HALF};
      at_end <= 1'b0;
      last_sample <= 1'b0;
      seen_sample <= 1'b0;
      reversals <= 2'd0;
    end else if (load) begin
      count <= {preset, HALF};
      at_end <= 1'b0;
      seen_sample <= 1'b0;
      reversals <= 2'd0;
    end else begin
      if (enable && !hold) begin
        count <= next_count;
        at_end <= clipped;
      end

      // the reversal count restarts whenever auto_gear is low
      if (!auto_gear) begin
        seen_sample <= 1'b0;
        reversals <= 2'd0;
      end else if (enable && !hold) begin
        last_sample <= sample;
        seen_sample <= 1'b1;
        if (reversal && !auto_tracking) reversals <= reversals + 2'd1;
      end
    end
  end

  assign trim = count[WIDTH-1:FRACTION_BITS];
  assign tracking = tracking_gear;

endmodule
