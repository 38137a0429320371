`timescale 1ns/1ps
// Elastic buffer, word clock to reference clock

module elastic #(parameter int DEPTH_LOG2 = 4) (
  input  logic        wclk,
  input  logic        wrst_n,
  input  logic [15:0] wdata,
  input  logic        wvalid,
  input  logic        rclk,
  input  logic        rrst_n,
  output logic [15:0] rdata,
  output logic        rvalid,
  output logic [15:0] drops,
  output logic [15:0] repeats
);

  localparam int DEPTH = 1 << DEPTH_LOG2;
  localparam int WIDTH = DEPTH_LOG2 + 1;

  // The fill seen by the reader lags the writer by two to three words through the
  // synchroniser, so the window sits just below half the buffer. Sixteen words leave about
  // three words beyond either edge of the window for the wait for an idle pair. Reading
  // starts one word short of the centre because the fill grows by one before the first read.
  localparam int CENTRE = DEPTH / 2 - 1;
  localparam int SPAN = (DEPTH / 8 < 1) ? 1 : DEPTH / 8;
  localparam logic [WIDTH-1:0] START = WIDTH'(CENTRE - 1);
  localparam logic [WIDTH-1:0] HIGH = WIDTH'(CENTRE + SPAN);
  localparam logic [WIDTH-1:0] LOW = WIDTH'(CENTRE - SPAN);

  function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] gray);
    logic [WIDTH-1:0] binary;
    binary[WIDTH-1] = gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) begin
      binary[i] = binary[i+1] ^ gray[i];
    end
    return binary;
  endfunction

  // Write side, one tagged word every cycle
  logic [16:0]      store [DEPTH];
  logic [WIDTH-1:0] write_binary, write_gray;

  always_ff @(posedge wclk or negedge wrst_n) begin
    if (!wrst_n) begin
      write_binary <= '0;
      write_gray <= '0;
      for (int i = 0; i < DEPTH; i++) begin
        store[i] <= '0;
      end
    end else begin
      store[write_binary[DEPTH_LOG2-1:0]] <= {wvalid, wdata};
      write_binary <= write_binary + 1'b1;
      write_gray <= to_gray(write_binary + 1'b1);
    end
  end

  // Write pointer into the read domain
  logic [WIDTH-1:0] gray_meta, gray_seen;

  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      gray_meta <= '0;
      gray_seen <= '0;
    end else begin
      gray_meta <= write_gray;
      gray_seen <= gray_meta;
    end
  end

  // Fill and recentring decision
  logic [WIDTH-1:0] read_binary, fill;
  logic [16:0]      present;
  logic             following_valid;
  logic             running, last_idle;
  logic             fill_high, fill_low, drop, repeat_word, starved;

  assign fill = from_gray(gray_seen) - read_binary;
  assign present = store[read_binary[DEPTH_LOG2-1:0]];
  assign following_valid = store[read_binary[DEPTH_LOG2-1:0] + 1'b1][16];

  assign starved = running && (fill == '0);
  assign fill_high = running && (fill >= HIGH);
  assign fill_low = running && !starved && (fill <= LOW);

  // Drop the word after an idle one only if it is idle too, so a lone idle word
  // between two bursts always reaches the output.
  assign drop = fill_high && !present[16] && !following_valid;
  assign repeat_word = fill_low && !present[16] && last_idle;

  function automatic logic [15:0] bump(input logic [15:0] count);
    return (count == 16'hffff) ? count : count + 16'd1;
  endfunction

  // Read side, one word every cycle
  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      read_binary <= '0;
      running <= 1'b0;
      last_idle <= 1'b1;
      rdata <= '0;
      rvalid <= 1'b0;
      drops <= '0;
      repeats <= '0;
    end else if (!running) begin
      running <= (fill >= START);
    end else if (starved) begin
      // Send idle words while the buffer is empty, counted as repeats
      rdata <= '0;
      rvalid <= 1'b0;
      last_idle <= 1'b1;
      repeats <= bump(repeats);
    end else begin
      rdata <= present[15:0];
      rvalid <= present[16];
      last_idle <= !present[16];
      if (drop) begin
        read_binary <= read_binary + WIDTH'(2);
        drops <= bump(drops);
      end else if (repeat_word) begin
        repeats <= bump(repeats);
      end else begin
        read_binary <= read_binary + 1'b1;
      end
    end
  end

endmodule
