// Two-vector shell that lets ngspice's d_cosim load the tracking accumulator.
`timescale 1ps / 1fs

module tracking_accumulator_cosim #(
  parameter int RESET_TRIM = 256  // a loop bench starts from its preset code
) (
  input  logic [16:0] din,  // clk rst_n sample enable gear auto_gear hold load preset[8:0]
  output logic [10:0] dout  // trim[8:0] at_end tracking
);

  tracking_accumulator #(.RESET_TRIM(RESET_TRIM)) accumulator (
    .clk           (din[16]),
    .rst_n         (din[15]),
    .sample        (din[14]),
    .enable        (din[13]),
    .gear          (din[12]),
    .auto_gear     (din[11]),
    .acquire_shift (4'd5),
    .track_shift   (4'd9),
    .hold          (din[10]),
    .load          (din[9]),
    .preset        (din[8:0]),
    .trim          (dout[10:2]),
    .at_end        (dout[1]),
    .tracking      (dout[0])
  );

endmodule
