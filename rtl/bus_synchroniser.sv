`timescale 1ns/1ps
// Bus synchroniser for rarely changing values

module bus_synchroniser #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] async_in,
  output logic [WIDTH-1:0] sync_out
);

  logic [WIDTH-1:0] stage, sampled, previous;

  // Take a value only when two samples in a row agree. The bits of one change can land in
  // different cycles, and the mixed sample between them never repeats. The source must hold
  // each value for at least three cycles of clk.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= RESET;
      sampled <= RESET;
      previous <= RESET;
      sync_out <= RESET;
    end else begin
      stage <= async_in;
      sampled <= stage;
      previous <= sampled;
      if (sampled == previous) sync_out <= sampled;
    end
  end

endmodule
