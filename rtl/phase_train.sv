`timescale 1ns/1ps
// Sampling-phase trim loop

module phase_train #(
  // The vote counts are nine bits wide, so WINDOW must stay below 505
  parameter int WINDOW = 256,
  parameter int THRESHOLD = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] raw,
  input  logic [7:0]  edges,
  input  logic        override,
  input  logic [4:0]  override_trim,
  input  logic        hold,
  output logic [4:0]  trim,
  output logic [8:0]  late_votes,
  output logic [8:0]  early_votes,
  output logic [15:0] windows
);

  localparam logic [4:0] MID_TRIM = 5'd16;
  localparam logic signed [10:0] LIMIT = 11'(THRESHOLD);

  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 8; i++) begin
      count = count + 4'(bits[i]);
    end
    return count;
  endfunction

  // Pick the boundaries after a one-bit run whose two bits differ
  logic       last_bit;
  logic [7:0] prior, counted, late;

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      prior[i] = (i == 0) ? last_bit : raw[2*i-1];
      counted[i] = (raw[2*i] != raw[2*i+1]) && (prior[i] != raw[2*i]);
      late[i] = counted[i] && (edges[i] == raw[2*i+1]);
    end
  end

  // Count the votes of each word
  logic [3:0] counted_ones, late_ones;
  logic [3:0] word_votes, word_late;

  always_comb begin
    counted_ones = ones(counted);
    late_ones = ones(late);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_bit <= 1'b0;
      word_votes <= '0;
      word_late <= '0;
    end else begin
      last_bit <= raw[15];
      word_votes <= enable ? counted_ones : 4'd0;
      word_late <= enable ? late_ones : 4'd0;
    end
  end

  // Restart the window whenever the override changes, so that a scan reads whole windows
  logic       override_last;
  logic [4:0] override_trim_last;
  logic       restart;

  assign restart = !enable || override != override_last || (override && override_trim != override_trim_last);

  // Sum the votes of a window. The window closes on the word that brings its count to
  // WINDOW, so it holds up to seven votes more.
  logic [8:0] votes, late_sum;
  logic [9:0] votes_next, late_next;
  logic       closed;
  logic [8:0] closed_votes, closed_late;

  assign votes_next = {1'b0, votes} + 10'(word_votes);
  assign late_next = {1'b0, late_sum} + 10'(word_late);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      override_last <= 1'b0;
      override_trim_last <= MID_TRIM;
      votes <= '0;
      late_sum <= '0;
      closed <= 1'b0;
      closed_votes <= '0;
      closed_late <= '0;
    end else begin
      override_last <= override;
      override_trim_last <= override_trim;
      closed <= 1'b0;
      if (restart) begin
        votes <= '0;
        late_sum <= '0;
      end else if (votes_next >= 10'(WINDOW)) begin
        votes <= '0;
        late_sum <= '0;
        closed <= 1'b1;
        closed_votes <= votes_next[8:0];
        closed_late <= late_next[8:0];
      end else begin
        votes <= votes_next[8:0];
        late_sum <= late_next[8:0];
      end
    end
  end

  // Step the trim on the balance of the window just closed
  logic [8:0]        closed_early;
  logic signed [10:0] balance;
  logic              step_down, step_up;

  assign closed_early = closed_votes - closed_late;
  assign balance = $signed({2'b0, closed_late}) - $signed({2'b0, closed_early});
  assign step_down = balance > LIMIT;
  assign step_up = balance < -LIMIT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= MID_TRIM;
      late_votes <= '0;
      early_votes <= '0;
      windows <= '0;
    end else begin
      if (closed) begin
        late_votes <= closed_late;
        early_votes <= closed_early;
        if (windows != 16'hffff) windows <= windows + 16'd1;
      end
      if (override) begin
        trim <= override_trim;
      end else if (closed && !hold) begin
        if (step_down && trim != 5'd0) trim <= trim - 5'd1;
        else if (step_up && trim != 5'd31) trim <= trim + 5'd1;
      end
    end
  end

endmodule
