`timescale 1ns/1ps
// Burst detector and word aligner

module burst_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [3:0]  end_run,
  input  logic [15:0] raw,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        burst_valid,
  output logic        burst_start,
  output logic [3:0]  offset
);

  logic [15:0] raw_last, raw_older, raw_oldest;
  logic [47:0] span, late_span;
  logic        active;
  logic        enable_late;
  logic [4:0]  position;
  logic [4:0]  search_from;
  logic        last_bit;
  logic [4:0]  last_run;
  logic [4:0]  threshold;

  // The search runs on the newest three words and the alignment one word behind it, because
  // search, step back, shift and run length did not fit one word-clock cycle together. The
  // alignment takes its start from the search's registers and its bits from late_span, which
  // holds exactly the three words that the search saw.
  assign span = {raw, raw_last, raw_older};
  assign late_span = {raw_last, raw_older, raw_oldest};
  assign threshold = (end_run < 4'd8) ? 5'd8 : {1'b0, end_run};

  // Search the rest of the idle word after a burst that may end now
  assign search_from = (active && enable_late) ? ((position >= 5'd16) ? position - 5'd16 : 5'd0) : 5'd16;

  // Find the first 1010 that starts at or after search_from
  logic       found;
  logic [4:0] found_at;

  always_comb begin
    found = 1'b0;
    found_at = '0;
    for (int i = 31; i >= 0; i--) begin
      if (5'(i) >= search_from && span[i +: 4] == 4'b0101) begin
        found = 1'b1;
        found_at = 5'(i);
      end
    end
  end

  // Move the start back to a 1 two or four bits earlier, so a burst whose second, third
  // or fourth bit was sampled wrong still aligns to its first bit. Only the search in the
  // cycle of a burst end limits how far back, because the older word then still holds that burst.
  logic [4:0] floor_at, start;

  assign floor_at = (search_from == 5'd16) ? 5'd0 : search_from;

  always_comb begin
    start = found_at;
    if (found_at >= floor_at + 5'd2 && span[{1'b0, found_at - 5'd2}]) begin
      start = found_at - 5'd2;
    end
    if (found_at >= floor_at + 5'd4 && span[{1'b0, found_at - 5'd4}]) begin
      start = found_at - 5'd4;
    end
  end

  // Registered search result
  logic       found_held;
  logic [4:0] start_held;

  // Aligned word at the present position
  logic [15:0] aligned;
  logic [15:0] candidate;

  assign aligned = late_span[{1'b0, position} +: 16];
  assign candidate = late_span[{1'b0, start_held} +: 16];

  // Count each run as the position of its first differing bit, a priority encoder, because
  // a chain of 15 increments made the run length the slowest path of the word clock.
  function automatic logic [4:0] leading_run(input logic [15:0] bits);
    logic [4:0] count;
    count = 5'd16;
    for (int i = 15; i >= 1; i--) begin
      if (bits[i] != bits[0]) count = 5'(i);
    end
    return count;
  endfunction

  function automatic logic [4:0] trailing_run(input logic [15:0] bits);
    logic [4:0] count;
    count = 5'd16;
    for (int i = 0; i <= 14; i++) begin
      if (bits[i] != bits[15]) count = 5'(15 - i);
    end
    return count;
  endfunction

  function automatic logic [4:0] capped(input logic [5:0] count);
    return (count > 6'd16) ? 5'd16 : count[4:0];
  endfunction

  // Run lengths of the aligned word
  logic [4:0] lead, tail, carried;

  assign lead = leading_run(aligned);
  assign tail = trailing_run(aligned);
  assign carried = (tail == 5'd16 && aligned[15] == last_bit) ? capped({1'b0, last_run} + 6'd16) : tail;

  // End on a run of threshold bits that covers the aligned word's first bit. The bits still
  // needed after the stored run are taken from registers alone, so that no adder follows
  // the shift and the run length.
  logic [4:0] needed;
  logic       ending;

  assign needed = (last_run >= threshold) ? 5'd0 : threshold - last_run;
  assign ending = (aligned[0] == last_bit) ? (lead >= needed) : (lead >= threshold);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      raw_last <= '0;
      raw_older <= '0;
      raw_oldest <= '0;
      found_held <= 1'b0;
      start_held <= '0;
      enable_late <= 1'b0;
      active <= 1'b0;
      position <= '0;
      last_bit <= 1'b0;
      last_run <= '0;
      word <= '0;
      word_valid <= 1'b0;
      burst_valid <= 1'b0;
      burst_start <= 1'b0;
      offset <= '0;
    end else begin
      raw_last <= raw;
      raw_older <= raw_last;
      raw_oldest <= raw_older;
      found_held <= found;
      start_held <= start;
      enable_late <= enable;
      burst_start <= 1'b0;

      if (!enable_late) begin
        active <= 1'b0;
        word <= '0;
        word_valid <= 1'b0;
        burst_valid <= 1'b0;
      end else if (!active) begin
        // Start a burst on its first four good preamble bits
        if (found_held) begin
          active <= 1'b1;
          position <= start_held;
          offset <= start_held[3:0];
          word <= candidate;
          word_valid <= 1'b1;
          burst_valid <= 1'b1;
          burst_start <= 1'b1;
          last_bit <= candidate[15];
          last_run <= trailing_run(candidate);
        end else begin
          word <= '0;
          word_valid <= 1'b0;
        end
      end else if (ending) begin
        // End the burst on a run of end_run identical bits. The search of this cycle has
        // already covered the rest of this idle word, where a burst that came early may have begun.
        active <= 1'b0;
        word <= '0;
        word_valid <= 1'b0;
        burst_valid <= 1'b0;
      end else begin
        word <= aligned;
        word_valid <= 1'b1;
        last_bit <= aligned[15];
        last_run <= carried;
      end
    end
  end

endmodule
