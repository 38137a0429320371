`timescale 1ns/1ps
// Frequency loop

module fll #(
  parameter int WINDOW = 2048,
  parameter int COUNT_WIDTH = 14
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic                   start_bringup,
  input  logic                   start_retrim,
  input  logic                   cancel_retrim,
  input  logic                   hold,
  input  logic [9:0]             hold_code,
  input  logic [COUNT_WIDTH-1:0] main_gray,
  input  logic [COUNT_WIDTH-1:0] replica_gray,
  input  logic [COUNT_WIDTH-1:0] data_gray,
  output logic [9:0]             code,
  output logic [15:0]            target,
  output logic [7:0]             step,
  output logic                   window_done,
  output logic                   window_dirty,
  output logic [15:0]            main_count,
  output logic [15:0]            replica_count,
  output logic                   bringup_done,
  output logic                   bringup_fail,
  output logic                   retrim_done,
  output logic                   retrim_fail,
  output logic                   tracking,
  output logic                   code_limit
);

  localparam int IDEAL = WINDOW;
  localparam int IDEAL_SUM = 4 * WINDOW;
  localparam logic [9:0] CODE_MAX = 10'h3ff;
  localparam logic [9:0] CODE_MID = 10'h200;
  localparam logic [7:0] STEP_FLOOR = 8'd2;
  localparam logic [15:0] FAIL_COUNTS = 16'd4;

  typedef enum logic [3:0] {
    IDLE, SEARCH, WALK, BELOW, CENTRE, ABOVE, CHOOSE, TRACK
  } state_t;

  state_t state;

  // Bring the Gray counts into this domain
  logic [COUNT_WIDTH-1:0] main_sync, replica_sync, data_sync;

  synchroniser #(.WIDTH(COUNT_WIDTH)) main_synchroniser (
    .clk(clk), .rst_n(rst_n), .async_in(main_gray), .sync_out(main_sync));
  synchroniser #(.WIDTH(COUNT_WIDTH)) replica_synchroniser (
    .clk(clk), .rst_n(rst_n), .async_in(replica_gray), .sync_out(replica_sync));
  synchroniser #(.WIDTH(COUNT_WIDTH)) data_synchroniser (
    .clk(clk), .rst_n(rst_n), .async_in(data_gray), .sync_out(data_sync));

  logic [COUNT_WIDTH-1:0] main_mark, replica_mark, data_mark;

  // Decode Gray, each binary bit is the parity of the Gray bits from it upward
  function automatic logic [COUNT_WIDTH-1:0] gray_to_binary(input logic [COUNT_WIDTH-1:0] gray);
    logic [COUNT_WIDTH-1:0] binary;
    for (int i = 0; i < COUNT_WIDTH; i++) begin
      binary[i] = ^(gray >> i);
    end
    return binary;
  endfunction

  // Window timer and counts
  logic [$clog2(WINDOW)-1:0] timer;
  logic primed;
  logic boundary;

  assign boundary = run && (timer == ($clog2(WINDOW))'(WINDOW - 1));

  // Windows are contiguous, so the end mark of one is the start mark of the next and a
  // sum of consecutive counts carries a single count of quantisation error.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer <= '0;
      primed <= 1'b0;
      main_mark <= '0;
      replica_mark <= '0;
      data_mark <= '0;
      main_count <= '0;
      replica_count <= '0;
      window_dirty <= 1'b0;
      window_done <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (!run) begin
        timer <= '0;
        primed <= 1'b0;
      end else if (boundary) begin
        timer <= '0;
        primed <= 1'b1;
        main_mark <= gray_to_binary(main_sync);
        replica_mark <= gray_to_binary(replica_sync);
        data_mark <= gray_to_binary(data_sync);
        main_count <= 16'(COUNT_WIDTH'(gray_to_binary(main_sync) - main_mark));
        replica_count <= 16'(COUNT_WIDTH'(gray_to_binary(replica_sync) - replica_mark));
        window_dirty <= gray_to_binary(data_sync) != data_mark;
        window_done <= primed;
      end else begin
        timer <= timer + 1'b1;
      end
    end
  end

  // Window error against the ideal count
  logic signed [17:0] main_error;
  logic [15:0] main_distance;
  logic main_slow;

  assign main_error = 18'(main_count) - 18'(IDEAL);
  assign main_distance = main_error[17] ? 16'(-main_error) : 16'(main_error);
  assign main_slow = main_error[17];

  // Search and walk registers
  logic [3:0] search_bit;
  logic [9:0] search_result;
  logic [9:0] best_code;
  logic [15:0] best_distance;
  logic walk_started;
  logic walk_up;
  logic walk_side_slow;
  logic retrim_active;
  logic skip_window;
  logic [9:0] saved_code;
  logic [15:0] saved_target;
  logic [7:0] saved_step;

  logic [9:0] trial_code;
  logic walk_up_now;
  logic walk_better;
  logic walk_crossed;
  logic walk_blocked;
  logic walk_finished;
  logic [9:0] walk_next;
  logic [9:0] best_after;
  logic [15:0] best_distance_after;
  logic best_at_end;

  assign trial_code = search_result | (10'd1 << search_bit);
  assign walk_up_now = walk_started ? walk_up : main_slow;
  assign walk_better = !walk_started || (main_distance < best_distance);
  assign walk_crossed = walk_started && (main_slow != walk_side_slow);
  assign walk_blocked = walk_up_now ? (code == CODE_MAX) : (code == 10'd0);
  assign walk_finished = walk_crossed || (main_distance == 16'd0) || walk_blocked;
  assign walk_next = walk_up_now ? code + 10'd1 : code - 10'd1;
  assign best_after = walk_better ? code : best_code;
  assign best_distance_after = walk_better ? main_distance : best_distance;
  assign best_at_end = (best_after == CODE_MAX) || (best_after == 10'd0);

  // Four-window sums at the best code and either side of it
  logic [1:0] window_index;
  logic [15:0] main_sum, replica_sum;
  logic [15:0] main_total, replica_total;
  logic [15:0] main_below, main_centre, main_above;
  logic [15:0] replica_below, replica_centre, replica_above;
  logic have_below, have_above;

  assign main_total = main_sum + main_count;
  assign replica_total = replica_sum + replica_count;

  function automatic logic [15:0] sum_distance(input logic [15:0] sum);
    return (sum > 16'(IDEAL_SUM)) ? sum - 16'(IDEAL_SUM) : 16'(IDEAL_SUM) - sum;
  endfunction

  // Nearest of the three sums, the centre on a tie
  logic choose_below, choose_above;
  logic [15:0] chosen_main, chosen_replica;
  logic [9:0] chosen_code;

  assign choose_below = have_below && sum_distance(main_below) < sum_distance(main_centre)
                     && !(have_above && sum_distance(main_above) < sum_distance(main_below));
  assign choose_above = have_above && sum_distance(main_above) < sum_distance(main_centre)
                     && !choose_below;
  assign chosen_code = choose_below ? best_code - 10'd1 : choose_above ? best_code + 10'd1 : best_code;
  assign chosen_main = choose_below ? main_below : choose_above ? main_above : main_centre;
  assign chosen_replica = choose_below ? replica_below : choose_above ? replica_above : replica_centre;

  // Larger replica step either side of the best code, so a backwards step is not taken
  logic signed [17:0] step_above, step_below, step_measured;

  assign step_above = 18'(replica_above) - 18'(replica_centre);
  assign step_below = 18'(replica_centre) - 18'(replica_below);
  assign step_measured = !have_below ? step_above
                       : !have_above ? step_below
                       : (step_above > step_below) ? step_above : step_below;

  // Tracking error of a four-window sum
  logic signed [17:0] track_error;
  logic signed [17:0] band;

  assign track_error = 18'(replica_total) - 18'(target);
  assign band = 18'(step >> 1) + 18'sd1;

  // Windows that count the main ring are dropped when the line carried data
  logic main_window;
  logic usable;

  assign main_window = (state == SEARCH) || (state == WALK) || (state == BELOW)
                    || (state == CENTRE) || (state == ABOVE);
  assign usable = window_done && !skip_window && !(main_window && window_dirty);

  assign tracking = (state == TRACK);

  // Search, walk, nearest code and tracking
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      code <= CODE_MID;
      target <= '0;
      step <= STEP_FLOOR;
      search_bit <= '0;
      search_result <= '0;
      best_code <= CODE_MID;
      best_distance <= '0;
      walk_started <= 1'b0;
      walk_up <= 1'b0;
      walk_side_slow <= 1'b0;
      retrim_active <= 1'b0;
      skip_window <= 1'b0;
      saved_code <= CODE_MID;
      saved_target <= '0;
      saved_step <= STEP_FLOOR;
      window_index <= '0;
      main_sum <= '0;
      replica_sum <= '0;
      main_below <= '0;
      main_centre <= '0;
      main_above <= '0;
      replica_below <= '0;
      replica_centre <= '0;
      replica_above <= '0;
      have_below <= 1'b0;
      have_above <= 1'b0;
      bringup_done <= 1'b0;
      bringup_fail <= 1'b0;
      retrim_done <= 1'b0;
      retrim_fail <= 1'b0;
      code_limit <= 1'b0;
    end else begin
      bringup_done <= 1'b0;
      bringup_fail <= 1'b0;
      retrim_done <= 1'b0;
      retrim_fail <= 1'b0;
      if (window_done) begin
        skip_window <= 1'b0;
      end

      if (hold) begin
        // hold the override code and drop any calibration
        state <= IDLE;
        code <= hold_code;
        retrim_active <= 1'b0;
        code_limit <= 1'b0;
      end else if (start_bringup) begin
        // start the binary search at mid-scale
        state <= SEARCH;
        search_bit <= 4'd9;
        search_result <= '0;
        code <= CODE_MID;
        retrim_active <= 1'b0;
        code_limit <= 1'b0;
        skip_window <= 1'b1;
      end else if (cancel_retrim && retrim_active) begin
        // restore what was held before the retrim
        state <= TRACK;
        code <= saved_code;
        target <= saved_target;
        step <= saved_step;
        retrim_active <= 1'b0;
        window_index <= '0;
        replica_sum <= '0;
        skip_window <= 1'b1;
      end else if (start_retrim && state == TRACK) begin
        // walk from the present code on the main ring
        state <= WALK;
        retrim_active <= 1'b1;
        saved_code <= code;
        saved_target <= target;
        saved_step <= step;
        walk_started <= 1'b0;
      end else if (state == CHOOSE) begin
        // keep the nearest sum and store its target and the measured step
        state <= TRACK;
        code <= chosen_code;
        target <= 16'(18'(chosen_replica) + 18'(IDEAL_SUM) - 18'(chosen_main));
        if (step_measured < 18'sd2) begin
          step <= STEP_FLOOR;
        end else if (step_measured > 18'sd255) begin
          step <= 8'd255;
        end else begin
          step <= 8'(step_measured);
        end
        window_index <= '0;
        replica_sum <= '0;
        retrim_active <= 1'b0;
        if (retrim_active) retrim_done <= 1'b1;
        else bringup_done <= 1'b1;
      end else if (usable) begin
        case (state)
          SEARCH: begin
            // keep the trial bit unless the ring is fast
            if (!main_slow && main_distance != 16'd0) begin
              if (search_bit == 4'd0) begin
                code <= search_result;
                state <= WALK;
                walk_started <= 1'b0;
              end else begin
                code <= search_result | (10'd1 << (search_bit - 4'd1));
              end
            end else begin
              search_result <= trial_code;
              if (search_bit == 4'd0) begin
                code <= trial_code;
                state <= WALK;
                walk_started <= 1'b0;
              end else begin
                code <= trial_code | (10'd1 << (search_bit - 4'd1));
              end
            end
            search_bit <= search_bit - 4'd1;
          end

          WALK: begin
            // step one code a window towards the ideal count until it is crossed
            best_code <= best_after;
            best_distance <= best_distance_after;
            walk_started <= 1'b1;
            if (!walk_started) begin
              walk_up <= main_slow;
              walk_side_slow <= main_slow;
            end
            window_index <= '0;
            main_sum <= '0;
            replica_sum <= '0;
            have_below <= 1'b0;
            have_above <= 1'b0;
            if (!walk_finished) begin
              code <= walk_next;
            end else if (best_at_end && best_distance_after > FAIL_COUNTS) begin
              if (retrim_active) begin
                state <= TRACK;
                code <= saved_code;
                retrim_active <= 1'b0;
                retrim_fail <= 1'b1;
              end else begin
                state <= IDLE;
                code <= best_after;
                bringup_fail <= 1'b1;
              end
            end else if (best_after != 10'd0) begin
              state <= BELOW;
              code <= best_after - 10'd1;
            end else begin
              state <= CENTRE;
              code <= best_after;
            end
          end

          BELOW, CENTRE, ABOVE: begin
            // count both rings for four windows at each code
            window_index <= window_index + 2'd1;
            main_sum <= main_total;
            replica_sum <= replica_total;
            if (window_index == 2'd3) begin
              main_sum <= '0;
              replica_sum <= '0;
              if (state == BELOW) begin
                main_below <= main_total;
                replica_below <= replica_total;
                have_below <= 1'b1;
                state <= CENTRE;
                code <= best_code;
              end else if (state == CENTRE) begin
                main_centre <= main_total;
                replica_centre <= replica_total;
                if (best_code != CODE_MAX) begin
                  state <= ABOVE;
                  code <= best_code + 10'd1;
                end else begin
                  state <= CHOOSE;
                end
              end else begin
                main_above <= main_total;
                replica_above <= replica_total;
                have_above <= 1'b1;
                state <= CHOOSE;
              end
            end
          end

          TRACK: begin
            // step the code when the replica sum leaves the dead band
            window_index <= window_index + 2'd1;
            replica_sum <= replica_total;
            if (window_index == 2'd3) begin
              replica_sum <= '0;
              code_limit <= 1'b0;
              if (track_error > band) begin
                if (code != 10'd0) code <= code - 10'd1;
                else code_limit <= 1'b1;
              end else if (track_error < -band) begin
                if (code != CODE_MAX) code <= code + 10'd1;
                else code_limit <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
