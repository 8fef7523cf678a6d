// Loss-of-reference detector clocked by the ring divided by 8.
`timescale 1ps / 1fs

module reference_loss_detector #(
  parameter int MISSING_CYCLES = 4  // div8 cycles with no reference edge
) (
  input  logic clk,
  input  logic rst_n,      // reference domain, released synchronously
  input  logic rst_in_n,   // raw reset, released here on div8
  input  logic div8,
  output logic lost,       // level in the reference domain
  output logic lost_event  // one cycle as the flag arrives
);

  // REFERENCE EDGE COUNT
  // A Gray count modulo 8 is sampled on div8 rather than a toggle, because a slow
  // ring during the searches would see an even number of edges between samples.
  logic [2:0] edge_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) edge_count <= 3'd0;
    else begin
      case (edge_count)
        3'b000:  edge_count <= 3'b001;
        3'b001:  edge_count <= 3'b011;
        3'b011:  edge_count <= 3'b010;
        3'b010:  edge_count <= 3'b110;
        3'b110:  edge_count <= 3'b111;
        3'b111:  edge_count <= 3'b101;
        3'b101:  edge_count <= 3'b100;
        default: edge_count <= 3'b000;
      endcase
    end
  end

  // DIV8 RESET
  logic [1:0] div8_reset;
  logic       div8_rst_n;

  always_ff @(posedge div8 or negedge rst_in_n) begin
    if (!rst_in_n) div8_reset <= 2'b00;
    else div8_reset <= {div8_reset[0], 1'b1};
  end

  assign div8_rst_n = div8_reset[1];

  // MISSING EDGES
  logic [2:0] count_first;
  logic [2:0] count_second;
  logic [2:0] count_last;
  logic [2:0] quiet_cycles;
  logic [1:0] ack_sync;
  logic       missing;
  logic       ack;

  always_ff @(posedge div8 or negedge div8_rst_n) begin
    if (!div8_rst_n) begin
      count_first <= 3'd0;
      count_second <= 3'd0;
      count_last <= 3'd0;
      quiet_cycles <= 3'd0;
      ack_sync <= 2'b00;
      missing <= 1'b0;
    end else begin
      count_first <= edge_count;
      count_second <= count_first;
      count_last <= count_second;
      ack_sync <= {ack_sync[0], ack};

      if (count_second != count_last) quiet_cycles <= 3'd0;
      else if (quiet_cycles != 3'(MISSING_CYCLES)) quiet_cycles <= quiet_cycles + 3'd1;

      // the flag stays up until the reference domain has seen it and edges are back
      if (quiet_cycles == 3'(MISSING_CYCLES)) begin
        if (!ack_sync[1]) missing <= 1'b1;
      end else if (ack_sync[1]) missing <= 1'b0;
    end
  end

  // REFERENCE DOMAIN
  logic [2:0] missing_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      missing_sync <= 3'b000;
      ack <= 1'b0;
    end else begin
      missing_sync <= {missing_sync[1:0], missing};
      ack <= missing_sync[1];
    end
  end

  assign lost = missing_sync[1];
  assign lost_event = missing_sync[1] && !missing_sync[2];

endmodule
