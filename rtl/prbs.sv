`timescale 1ns/1ps
// PRBS7 generator and checker

module prbs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        gen_enable,
  output logic [15:0] gen_word,
  input  logic [15:0] word,
  input  logic        word_valid,
  output logic [15:0] burst_errors,
  output logic [15:0] error_count,
  output logic [15:0] burst_count
);

  // Generator, x^7 + x^6 + 1, oldest bit in state[0]
  function automatic logic [22:0] advance(input logic [6:0] state);
    logic [22:0] bits;
    bits = {16'd0, state};
    for (int i = 0; i < 16; i++) begin
      bits[i + 7] = bits[i + 1] ^ bits[i];
    end
    return bits;
  endfunction

  logic [6:0]  gen_state;
  logic [22:0] gen_stream;
  logic [15:0] gen_bits;

  assign gen_stream = advance(gen_state);
  assign gen_bits = gen_stream[22:7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gen_state <= 7'h7f;
      gen_word <= '0;
    end else if (gen_enable) begin
      gen_state <= gen_stream[22:16];
      gen_word <= gen_bits;
    end else begin
      gen_word <= '0;
    end
  end

  // Checker, each bit against the bits six and seven places earlier
  function automatic logic [15:0] mismatches(input logic [22:0] span);
    logic [15:0] flags;
    for (int i = 0; i < 16; i++) begin
      flags[i] = span[i + 7] ^ span[i + 1] ^ span[i];
    end
    return flags;
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] flags);
    logic [4:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) begin
      count = count + 5'(flags[i]);
    end
    return count;
  endfunction

  logic        in_burst;
  logic [6:0]  history;
  logic [15:0] flags;
  logic [4:0]  word_errors;
  logic [15:0] running;

  // Seed from bits 8 to 14 of a burst's first word and check from bit 15 on
  assign flags = mismatches({word, history}) & (in_burst ? 16'hffff : 16'h8000);
  assign word_errors = ones(flags);

  function automatic logic [15:0] saturating_add(input logic [15:0] total, input logic [4:0] amount);
    logic [16:0] sum;
    sum = {1'b0, total} + 17'(amount);
    return sum[16] ? 16'hffff : sum[15:0];
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_burst <= 1'b0;
      history <= '0;
      running <= '0;
      burst_errors <= '0;
      error_count <= '0;
      burst_count <= '0;
    end else if (word_valid) begin
      in_burst <= 1'b1;
      history <= word[15:9];
      running <= in_burst ? saturating_add(running, word_errors) : 16'(word_errors);
      error_count <= saturating_add(error_count, word_errors);
    end else if (in_burst) begin
      // Close the burst on its first idle word
      in_burst <= 1'b0;
      burst_errors <= running;
      burst_count <= saturating_add(burst_count, 5'd1);
    end
  end

endmodule
