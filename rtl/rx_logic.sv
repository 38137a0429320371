`timescale 1ns/1ps
// Receiver logic top

module rx_logic (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        wck,
  input  logic [7:0]  qa,
  input  logic [7:0]  qb,
  input  logic [7:0]  qe,
  input  logic        rep_div,
  output logic [9:0]  code,
  output logic [1:0]  boost,
  output logic [4:0]  trim,
  output logic        ring_rst,
  output logic        bias_en,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic        burst_valid,
  output logic        cal_fail,
  output logic        cal_done
);

  localparam int COUNT_WIDTH = 14;

  // Synchronise the reset in each clock domain
  logic ref_rst_n, word_rst_n, replica_rst_n;

  reset_sync ref_reset (.clk(refclk), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
  reset_sync word_reset (.clk(wck), .rst_n(rst_n), .sync_rst_n(word_rst_n));
  reset_sync replica_reset (.clk(rep_div), .rst_n(rst_n), .sync_rst_n(replica_rst_n));

  // Interleave the demux words in time order
  logic [15:0] raw;
  logic [7:0] edges;

  always_ff @(posedge wck or negedge word_rst_n) begin
    if (!word_rst_n) begin
      raw <= '0;
      edges <= '0;
    end else begin
      edges <= qe;
      for (int k = 0; k < 8; k++) begin
        raw[2*k] <= qa[k];
        raw[2*k+1] <= qb[k];
      end
    end
  end

  // Ring and data counts in their own domains
  logic [COUNT_WIDTH-1:0] main_gray, replica_gray, data_gray;

  gray_count #(.WIDTH(COUNT_WIDTH)) main_counter (
    .clk(wck), .rst_n(word_rst_n), .increment(1'b1), .gray(main_gray));
  gray_count #(.WIDTH(COUNT_WIDTH)) data_counter (
    .clk(wck), .rst_n(word_rst_n), .increment(raw != 16'd0), .gray(data_gray));
  gray_count #(.WIDTH(COUNT_WIDTH)) replica_counter (
    .clk(rep_div), .rst_n(replica_rst_n), .increment(1'b1), .gray(replica_gray));

  // Control and status
  logic code_override, retrim_request, prbs_enable;
  logic [9:0] override_code;
  logic [3:0] end_run;
  logic [15:0] bringup_timeout, retrim_timeout;
  logic fll_run, hold, start_bringup, start_retrim, cancel_retrim, detect_enable;
  logic retrim_failed, retrim_busy;
  logic [15:0] target;
  logic [7:0] step;
  logic window_done, window_dirty;
  logic [15:0] main_count, replica_count;
  logic bringup_done, bringup_fail, retrim_done, retrim_fail, tracking, code_limit;
  logic [15:0] drops, repeats;
  logic [15:0] prbs_word, burst_errors, error_count, burst_count;
  logic trim_override, trim_hold;
  logic [4:0] override_trim;
  logic [4:0] trim_reported;
  logic [8:0] late_votes, early_votes;
  logic [15:0] trim_windows;

  regs registers (
    .clk(refclk), .rst_n(ref_rst_n),
    .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .rdata(reg_rdata),
    .code_override(code_override), .retrim_request(retrim_request), .prbs_enable(prbs_enable),
    .override_code(override_code), .end_run(end_run),
    .bringup_timeout(bringup_timeout), .retrim_timeout(retrim_timeout), .boost(boost),
    .cal_done(cal_done), .cal_fail(cal_fail), .retrim_failed(retrim_failed),
    .retrim_busy(retrim_busy), .tracking(tracking), .burst_valid(burst_valid),
    .code_limit(code_limit), .window_dirty(window_dirty), .code(code), .target(target), .step(step),
    .window_done(window_done), .main_count(main_count), .replica_count(replica_count),
    .burst_errors(burst_errors), .error_count(error_count), .burst_count(burst_count),
    .drops(drops), .repeats(repeats), .prbs_word(prbs_word),
    .trim_override(trim_override), .trim_hold(trim_hold), .override_trim(override_trim),
    .trim(trim_reported), .late_votes(late_votes), .early_votes(early_votes),
    .trim_windows(trim_windows));

  sequencer bring_up (
    .clk(refclk), .rst_n(ref_rst_n),
    .code_override(code_override), .retrim_request(retrim_request),
    .bringup_timeout(bringup_timeout), .retrim_timeout(retrim_timeout),
    .window_done(window_done), .bringup_done(bringup_done), .bringup_fail(bringup_fail),
    .retrim_done(retrim_done), .retrim_fail(retrim_fail),
    .bias_en(bias_en), .ring_rst(ring_rst), .fll_run(fll_run), .hold(hold),
    .start_bringup(start_bringup), .start_retrim(start_retrim), .cancel_retrim(cancel_retrim),
    .detect_enable(detect_enable), .cal_done(cal_done), .cal_fail(cal_fail),
    .retrim_failed(retrim_failed), .retrim_busy(retrim_busy));

  fll #(.COUNT_WIDTH(COUNT_WIDTH)) frequency_loop (
    .clk(refclk), .rst_n(ref_rst_n), .run(fll_run),
    .start_bringup(start_bringup), .start_retrim(start_retrim), .cancel_retrim(cancel_retrim),
    .hold(hold), .hold_code(override_code),
    .main_gray(main_gray), .replica_gray(replica_gray), .data_gray(data_gray),
    .code(code), .target(target), .step(step),
    .window_done(window_done), .window_dirty(window_dirty),
    .main_count(main_count), .replica_count(replica_count),
    .bringup_done(bringup_done), .bringup_fail(bringup_fail),
    .retrim_done(retrim_done), .retrim_fail(retrim_fail),
    .tracking(tracking), .code_limit(code_limit));

  // Pass the detector settings into the word clock domain
  logic detect_enable_word;
  logic [3:0] end_run_word;

  synchroniser #(.WIDTH(1)) enable_synchroniser (
    .clk(wck), .rst_n(word_rst_n), .async_in(detect_enable), .sync_out(detect_enable_word));

  // The end threshold is static while bursts arrive, so its bits may cross independently.
  synchroniser #(.WIDTH(4)) end_run_synchroniser (
    .clk(wck), .rst_n(word_rst_n), .async_in(end_run), .sync_out(end_run_word));

  // Burst detection and alignment
  logic [15:0] aligned_word;
  logic aligned_valid, word_burst_valid;

  burst_detect detector (
    .clk(wck), .rst_n(word_rst_n), .enable(detect_enable_word), .end_run(end_run_word),
    .raw(raw), .word(aligned_word), .word_valid(aligned_valid),
    .burst_valid(word_burst_valid), .burst_start(), .offset());

  synchroniser #(.WIDTH(1)) burst_valid_synchroniser (
    .clk(refclk), .rst_n(ref_rst_n), .async_in(word_burst_valid), .sync_out(burst_valid));

  // Phase trim loop on the raw words, in sampler order
  logic trim_override_word, trim_hold_word;
  logic [4:0] override_trim_word;
  logic [8:0] late_votes_word, early_votes_word;
  logic [15:0] trim_windows_word;

  bus_synchroniser #(.WIDTH(7), .RESET(7'd16)) trim_control_synchroniser (
    .clk(wck), .rst_n(word_rst_n), .async_in({trim_hold, trim_override, override_trim}),
    .sync_out({trim_hold_word, trim_override_word, override_trim_word}));

  phase_train phase_loop (
    .clk(wck), .rst_n(word_rst_n), .enable(detect_enable_word), .raw(raw), .edges(edges),
    .override(trim_override_word), .override_trim(override_trim_word), .hold(trim_hold_word),
    .trim(trim), .late_votes(late_votes_word), .early_votes(early_votes_word),
    .windows(trim_windows_word));

  bus_synchroniser #(.WIDTH(39), .RESET({5'd16, 34'd0})) trim_status_synchroniser (
    .clk(refclk), .rst_n(ref_rst_n),
    .async_in({trim, late_votes_word, early_votes_word, trim_windows_word}),
    .sync_out({trim_reported, late_votes, early_votes, trim_windows}));

  // Elastic buffer into the reference domain
  elastic elastic_buffer (
    .wclk(wck), .wrst_n(word_rst_n), .wdata(aligned_word), .wvalid(aligned_valid),
    .rclk(refclk), .rrst_n(ref_rst_n), .rdata(rx_word), .rvalid(rx_valid),
    .drops(drops), .repeats(repeats));

  // PRBS generator and checker on the received words
  prbs prbs_checker (
    .clk(refclk), .rst_n(ref_rst_n), .gen_enable(prbs_enable), .gen_word(prbs_word),
    .word(rx_word), .word_valid(rx_valid),
    .burst_errors(burst_errors), .error_count(error_count), .burst_count(burst_count));

endmodule
