`timescale 1ns/1ps
// Bring-up sequencer

module sequencer #(
  parameter int BIAS_CYCLES = 256,
  parameter int RING_CYCLES = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        code_override,
  input  logic        retrim_request,
  input  logic [15:0] bringup_timeout,
  input  logic [15:0] retrim_timeout,
  input  logic        window_done,
  input  logic        bringup_done,
  input  logic        bringup_fail,
  input  logic        retrim_done,
  input  logic        retrim_fail,
  output logic        bias_en,
  output logic        ring_rst,
  output logic        fll_run,
  output logic        hold,
  output logic        start_bringup,
  output logic        start_retrim,
  output logic        cancel_retrim,
  output logic        detect_enable,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        retrim_failed,
  output logic        retrim_busy
);

  typedef enum logic [2:0] {BIAS, RING, CALIBRATE, TRACK, FAILED, OVERRIDE} state_t;

  state_t state;
  logic [8:0] wait_count;
  logic [15:0] windows;
  logic window_limit;

  assign window_limit = window_done
                     && (windows + 16'd1 >= (state == CALIBRATE ? bringup_timeout : retrim_timeout));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= BIAS;
      wait_count <= '0;
      windows <= '0;
      bias_en <= 1'b0;
      ring_rst <= 1'b1;
      fll_run <= 1'b0;
      hold <= 1'b0;
      start_bringup <= 1'b0;
      start_retrim <= 1'b0;
      cancel_retrim <= 1'b0;
      detect_enable <= 1'b0;
      cal_done <= 1'b0;
      cal_fail <= 1'b0;
      retrim_failed <= 1'b0;
      retrim_busy <= 1'b0;
    end else begin
      start_bringup <= 1'b0;
      start_retrim <= 1'b0;
      cancel_retrim <= 1'b0;

      case (state)
        BIAS: begin
          // turn the bias on and let it settle with the rings held
          bias_en <= 1'b1;
          wait_count <= wait_count + 9'd1;
          if (wait_count == 9'(BIAS_CYCLES - 1)) begin
            state <= RING;
            wait_count <= '0;
          end
        end

        RING: begin
          // release the rings and let the word clock start
          ring_rst <= 1'b0;
          wait_count <= wait_count + 9'd1;
          if (wait_count == 9'(RING_CYCLES - 1)) begin
            windows <= '0;
            if (code_override) begin
              state <= OVERRIDE;
              hold <= 1'b1;
              detect_enable <= 1'b1;
            end else begin
              state <= CALIBRATE;
              fll_run <= 1'b1;
              start_bringup <= 1'b1;
            end
          end
        end

        CALIBRATE: begin
          // search on the main ring until done, failed or timed out
          if (code_override) begin
            state <= OVERRIDE;
            hold <= 1'b1;
            fll_run <= 1'b0;
            detect_enable <= 1'b1;
          end else if (bringup_done) begin
            state <= TRACK;
            cal_done <= 1'b1;
            detect_enable <= 1'b1;
          end else if (bringup_fail || window_limit) begin
            state <= FAILED;
            cal_fail <= 1'b1;
            fll_run <= 1'b0;
          end else if (window_done) begin
            windows <= windows + 16'd1;
          end
        end

        TRACK: begin
          // track the replica and run retrims on request
          if (code_override) begin
            state <= OVERRIDE;
            hold <= 1'b1;
            fll_run <= 1'b0;
            cal_done <= 1'b0;
            retrim_busy <= 1'b0;
          end else if (retrim_busy) begin
            if (retrim_done) begin
              retrim_busy <= 1'b0;
            end else if (retrim_fail) begin
              retrim_busy <= 1'b0;
              retrim_failed <= 1'b1;
            end else if (window_limit) begin
              retrim_busy <= 1'b0;
              retrim_failed <= 1'b1;
              cancel_retrim <= 1'b1;
            end else if (window_done) begin
              windows <= windows + 16'd1;
            end
          end else if (retrim_request) begin
            retrim_busy <= 1'b1;
            retrim_failed <= 1'b0;
            start_retrim <= 1'b1;
            windows <= '0;
          end
        end

        FAILED: begin
          // hold cal_fail until an override
          if (code_override) begin
            state <= OVERRIDE;
            hold <= 1'b1;
            detect_enable <= 1'b1;
          end
        end

        OVERRIDE: begin
          // leave the override through a fresh bring-up
          if (!code_override) begin
            state <= CALIBRATE;
            hold <= 1'b0;
            fll_run <= 1'b1;
            detect_enable <= 1'b0;
            cal_fail <= 1'b0;
            start_bringup <= 1'b1;
            windows <= '0;
          end
        end

        default: state <= BIAS;
      endcase
    end
  end

endmodule
