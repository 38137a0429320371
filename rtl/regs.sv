`timescale 1ns/1ps
// Register block

module regs #(
  // Boost code of the specification's 8 dB host channel
  parameter logic [1:0] BOOST_RESET = 2'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,

  output logic        code_override,
  output logic        retrim_request,
  output logic        prbs_enable,
  output logic [9:0]  override_code,
  output logic [3:0]  end_run,
  output logic [15:0] bringup_timeout,
  output logic [15:0] retrim_timeout,
  output logic [1:0]  boost,
  output logic        trim_override,
  output logic        trim_hold,
  output logic [4:0]  override_trim,

  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        retrim_failed,
  input  logic        retrim_busy,
  input  logic        tracking,
  input  logic        burst_valid,
  input  logic        code_limit,
  input  logic        window_dirty,
  input  logic [9:0]  code,
  input  logic [15:0] target,
  input  logic [7:0]  step,
  input  logic        window_done,
  input  logic [15:0] main_count,
  input  logic [15:0] replica_count,
  input  logic [15:0] burst_errors,
  input  logic [15:0] error_count,
  input  logic [15:0] burst_count,
  input  logic [15:0] drops,
  input  logic [15:0] repeats,
  input  logic [15:0] prbs_word,
  input  logic [4:0]  trim,
  input  logic [8:0]  late_votes,
  input  logic [8:0]  early_votes,
  input  logic [15:0] trim_windows
);

  localparam logic [4:0] CONTROL         = 5'h00;
  localparam logic [4:0] STATUS          = 5'h01;
  localparam logic [4:0] OVERRIDE_CODE   = 5'h02;
  localparam logic [4:0] CODE            = 5'h03;
  localparam logic [4:0] TARGET          = 5'h04;
  localparam logic [4:0] STEP            = 5'h05;
  localparam logic [4:0] END_RUN         = 5'h06;
  localparam logic [4:0] BRINGUP_TIMEOUT = 5'h07;
  localparam logic [4:0] RETRIM_TIMEOUT  = 5'h08;
  localparam logic [4:0] MAIN_COUNT      = 5'h09;
  localparam logic [4:0] REPLICA_COUNT   = 5'h0a;
  localparam logic [4:0] WINDOWS         = 5'h0b;
  localparam logic [4:0] BOOST           = 5'h0c;
  localparam logic [4:0] TRIM_CONTROL    = 5'h0d;
  localparam logic [4:0] TRIM            = 5'h0e;
  localparam logic [4:0] TRIM_WINDOWS    = 5'h0f;
  localparam logic [4:0] BURST_ERRORS    = 5'h10;
  localparam logic [4:0] ERROR_COUNT     = 5'h11;
  localparam logic [4:0] BURST_COUNT     = 5'h12;
  localparam logic [4:0] DROPS           = 5'h13;
  localparam logic [4:0] REPEATS         = 5'h14;
  localparam logic [4:0] PRBS_WORD       = 5'h15;
  localparam logic [4:0] LATE_VOTES      = 5'h16;
  localparam logic [4:0] EARLY_VOTES     = 5'h17;

  logic [15:0] windows;

  // Writable registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_override <= 1'b0;
      retrim_request <= 1'b0;
      prbs_enable <= 1'b0;
      override_code <= 10'd512;
      end_run <= 4'd10;
      bringup_timeout <= 16'd64;
      retrim_timeout <= 16'd32;
      boost <= BOOST_RESET;
      trim_override <= 1'b0;
      trim_hold <= 1'b0;
      override_trim <= 5'd16;
    end else begin
      retrim_request <= 1'b0;
      if (write) begin
        case (addr)
          CONTROL: begin
            code_override <= wdata[0];
            retrim_request <= wdata[1];
            prbs_enable <= wdata[2];
          end
          OVERRIDE_CODE: override_code <= wdata[9:0];
          END_RUN: end_run <= (wdata[3:0] < 4'd8) ? 4'd8 : wdata[3:0];
          BRINGUP_TIMEOUT: bringup_timeout <= wdata;
          RETRIM_TIMEOUT: retrim_timeout <= wdata;
          BOOST: boost <= wdata[1:0];
          TRIM_CONTROL: begin
            override_trim <= wdata[4:0];
            trim_override <= wdata[5];
            trim_hold <= wdata[6];
          end
          default: ;
        endcase
      end
    end
  end

  // Count windows since reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      windows <= '0;
    end else if (window_done && windows != 16'hffff) begin
      windows <= windows + 16'd1;
    end
  end

  // Read port
  always_comb begin
    case (addr)
      CONTROL:         rdata = {13'd0, prbs_enable, retrim_busy, code_override};
      STATUS:          rdata = {8'd0, window_dirty, code_limit, burst_valid, tracking, retrim_busy,
                                retrim_failed, cal_fail, cal_done};
      OVERRIDE_CODE:   rdata = {6'd0, override_code};
      CODE:            rdata = {6'd0, code};
      TARGET:          rdata = target;
      STEP:            rdata = {8'd0, step};
      END_RUN:         rdata = {12'd0, end_run};
      BRINGUP_TIMEOUT: rdata = bringup_timeout;
      RETRIM_TIMEOUT:  rdata = retrim_timeout;
      MAIN_COUNT:      rdata = main_count;
      REPLICA_COUNT:   rdata = replica_count;
      WINDOWS:         rdata = windows;
      BOOST:           rdata = {14'd0, boost};
      TRIM_CONTROL:    rdata = {9'd0, trim_hold, trim_override, override_trim};
      TRIM:            rdata = {11'd0, trim};
      TRIM_WINDOWS:    rdata = trim_windows;
      BURST_ERRORS:    rdata = burst_errors;
      ERROR_COUNT:     rdata = error_count;
      BURST_COUNT:     rdata = burst_count;
      DROPS:           rdata = drops;
      REPEATS:         rdata = repeats;
      PRBS_WORD:       rdata = prbs_word;
      LATE_VOTES:      rdata = {7'd0, late_votes};
      EARLY_VOTES:     rdata = {7'd0, early_votes};
      default:         rdata = 16'd0;
    endcase
  end

endmodule
