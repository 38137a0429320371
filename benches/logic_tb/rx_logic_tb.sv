`timescale 1ns/1fs
// Ring model testbench for rx_logic

module rx_logic_tb;

  localparam int CODES = 1024;
  localparam int TRIM_CODES = 32;
  localparam int MID_TRIM = 16;
  localparam int MAX_PATTERN_BURSTS = 16;
  localparam int MAX_PATTERN_BITS = 256;
  localparam real REFERENCE_PERIOD = 2.0;
  localparam real DATA_WORD_PERIOD = 2.0;
  localparam real DATA_DELAY = 0.1;

  logic refclk = 1'b0;
  logic rst_n = 1'b1;
  logic wck = 1'b0;
  logic rep_div = 1'b0;
  logic [7:0] qa = '0;
  logic [7:0] qb = '0;
  logic [7:0] qe = '0;
  logic [4:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_write = 1'b0;

  logic [9:0] code;
  logic [1:0] boost;
  logic [4:0] trim;
  logic ring_rst, bias_en;
  logic [15:0] reg_rdata;
  logic [15:0] rx_word;
  logic rx_valid, burst_valid, cal_fail, cal_done;

  rx_logic dut (.*);

  // Ring tables and settings
  real main_period [0:CODES-1];
  real replica_period [0:CODES-1];
  real main_scale = 1.0;
  real replica_scale = 1.0;
  real stop_time = 1.0e6;
  real cal_time = 0.0;
  bit stop_on_flag = 1'b0;
  bit cal_seen = 1'b0;
  string path;
  int file;
  int status;
  longint limit_ns;

  // Edge model: delay of every trim code and the crossing offset after every pattern bit, in fs
  longint trim_delay [0:TRIM_CODES-1];
  int pattern_bursts = 0;
  int pattern_length [0:MAX_PATTERN_BURSTS-1];
  bit pattern_bit [0:MAX_PATTERN_BURSTS-1][0:MAX_PATTERN_BITS-1];
  longint pattern_offset [0:MAX_PATTERN_BURSTS-1][0:MAX_PATTERN_BITS-1];
  int pattern_next = 0;
  int jitter_seed = 1;
  int jitter_fs = 1000;
  int stop_windows = 0;

  task automatic load_trim(input string name);
    int handle;
    longint delay;
    handle = $fopen(name, "r");
    if (handle == 0) begin
      $display("error cannot open %s", name);
      $finish(1);
    end
    for (int index = 0; index < TRIM_CODES; index++) begin
      if ($fscanf(handle, "%d", delay) != 1) begin
        $display("error bad trim delay at code %0d in %s", index, name);
        $finish(1);
      end
      trim_delay[index] = delay;
    end
    $fclose(handle);
  endtask

  task automatic load_pattern(input string name);
    int handle;
    int value;
    longint offset;
    handle = $fopen(name, "r");
    if (handle == 0) begin
      $display("error cannot open %s", name);
      $finish(1);
    end
    if ($fscanf(handle, "%d", pattern_bursts) != 1 || pattern_bursts < 1
        || pattern_bursts > MAX_PATTERN_BURSTS) begin
      $display("error bad burst count in %s", name);
      $finish(1);
    end
    for (int burst = 0; burst < pattern_bursts; burst++) begin
      if ($fscanf(handle, "%d", pattern_length[burst]) != 1 || pattern_length[burst] < 1
          || pattern_length[burst] > MAX_PATTERN_BITS) begin
        $display("error bad length of burst %0d in %s", burst, name);
        $finish(1);
      end
      for (int index = 0; index < pattern_length[burst]; index++) begin
        if ($fscanf(handle, "%d %d", value, offset) != 2 || value > 1 || value < 0) begin
          $display("error bad bit %0d of burst %0d in %s", index, burst, name);
          $finish(1);
        end
        pattern_bit[burst][index] = value[0];
        pattern_offset[burst][index] = offset;
      end
    end
    $fclose(handle);
  endtask

  task automatic load_table(input string name, input bit replica);
    int handle;
    int matched;
    longint value;
    handle = $fopen(name, "r");
    if (handle == 0) begin
      $display("error cannot open %s", name);
      $finish(1);
    end
    for (int index = 0; index < CODES; index++) begin
      matched = $fscanf(handle, "%d", value);
      if (matched != 1 || value <= 0) begin
        $display("error bad period at code %0d in %s", index, name);
        $finish(1);
      end
      if (replica) replica_period[index] = value * 1.0e-6;
      else main_period[index] = value * 1.0e-6;
    end
    $fclose(handle);
  endtask

  initial begin
    if (!$value$plusargs("main=%s", path)) begin
      $display("error no +main table");
      $finish(1);
    end
    load_table(path, 1'b0);
    if (!$value$plusargs("replica=%s", path)) begin
      $display("error no +replica table");
      $finish(1);
    end
    load_table(path, 1'b1);
    if ($value$plusargs("stop_ns=%d", limit_ns)) stop_time = limit_ns;
    for (int index = 0; index < TRIM_CODES; index++) trim_delay[index] = 0;
    if ($value$plusargs("trim_table=%s", path)) load_trim(path);
    if ($value$plusargs("pattern=%s", path)) load_pattern(path);
    void'($value$plusargs("jitter_seed=%d", jitter_seed));
    void'($value$plusargs("jitter_fs=%d", jitter_fs));
    void'($value$plusargs("stop_windows=%d", stop_windows));
    stop_on_flag = $test$plusargs("stop_on_flag");
  end

  // Reference clock and reset
  always #(REFERENCE_PERIOD / 2.0) refclk = ~refclk;

  // Assert reset after time zero, so that every asynchronous reset sees an edge
  initial begin
    #1.0 rst_n = 1'b0;
    #20.0 rst_n = 1'b1;
  end

  // Line data, one bit queue at the line rate
  bit line_bits [$];
  longint line_offsets [$];
  bit [6:0] prbs_state = 7'h7f;
  int burst_offset = 0;

  task automatic send_burst();
    for (int index = 0; index < burst_offset; index++) push_bit(1'b0, 0);
    burst_offset = (burst_offset + 5) % 16;
    for (int index = 0; index < 8; index++) push_bit(index % 2 == 0, 0);
    for (int index = 0; index < 56; index++) begin
      push_bit(prbs_state[6] ^ prbs_state[5], 0);
      prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
    end
  endtask

  task automatic push_bit(input bit value, input longint offset);
    line_bits.push_back(value);
    line_offsets.push_back(offset);
  endtask

  // The next burst of the pattern file after a few idle bits. The idle bits change once a pass
  // over the pattern, so that every second pass puts each pattern bit on the other sampler.
  int pattern_idle = 0;

  task automatic send_pattern_burst();
    if (pattern_bursts == 0) begin
      $display("error pattern bursts without a +pattern file");
      $finish(1);
    end
    for (int index = 0; index < pattern_idle; index++) push_bit(1'b0, 0);
    for (int index = 0; index < pattern_length[pattern_next]; index++) begin
      push_bit(pattern_bit[pattern_next][index], pattern_offset[pattern_next][index]);
    end
    pattern_next = (pattern_next + 1) % pattern_bursts;
    if (pattern_next == 0) pattern_idle = (pattern_idle + 5) % 16;
  endtask

  task automatic send_pattern_bursts(input int count, input int period_ps);
    for (int index = 0; index < count; index++) begin
      send_pattern_burst();
      #(period_ps * 1.0e-3);
    end
  endtask

  // Edge bit between an A bit and the B bit after it. The edge sample moves with the trim's
  // delay against the mid code, and a crossing before it gives the later bit.
  function automatic bit edge_bit(input bit earlier, input bit later, input longint offset);
    longint jitter;
    if (earlier == later) return earlier;
    jitter = $dist_normal(jitter_seed, 0, jitter_fs);
    return (offset - (trim_delay[trim] - trim_delay[MID_TRIM]) - jitter < 0) ? later : earlier;
  endfunction

  task automatic send_bursts(input int count, input int period_ps);
    for (int index = 0; index < count; index++) begin
      send_burst();
      #(period_ps * 1.0e-3);
    end
  endtask

  // Drive each demux word just after the word clock
  always @(posedge wck) begin
    logic [15:0] raw;
    longint offsets [0:15];
    logic [7:0] edges;
    raw = '0;
    edges = '0;
    if (line_bits.size() > 0) begin
      for (int index = 0; index < 16; index++) begin
        offsets[index] = 0;
        if (line_bits.size() > 0) begin
          raw[index] = line_bits.pop_front();
          offsets[index] = line_offsets.pop_front();
        end
      end
      for (int k = 0; k < 8; k++) edges[k] = edge_bit(raw[2*k], raw[2*k+1], offsets[2*k]);
    end
    if (raw != '0 || qa != '0 || qb != '0) begin
      #(DATA_DELAY);
      for (int k = 0; k < 8; k++) begin
        qa[k] = raw[2*k];
        qb[k] = raw[2*k+1];
      end
      qe = edges;
    end
  end

  // Main ring, locked to the line rate while data arrives
  initial begin
    forever begin
      if (ring_rst !== 1'b0) begin
        wck = 1'b0;
        wait (ring_rst === 1'b0);
      end
      if (line_bits.size() > 0 || qa != 8'd0 || qb != 8'd0) begin
        #(DATA_WORD_PERIOD / 2.0);
      end else begin
        #(main_period[code] / main_scale / 2.0);
      end
      if (ring_rst === 1'b0) wck = ~wck;
    end
  end

  // Replica ring
  initial begin
    forever begin
      if (ring_rst !== 1'b0) begin
        rep_div = 1'b0;
        wait (ring_rst === 1'b0);
      end
      #(replica_period[code] / replica_scale / 2.0);
      if (ring_rst === 1'b0) rep_div = ~rep_div;
    end
  end

  // Register port
  task automatic write_register(input int address, input int value);
    @(negedge refclk);
    reg_addr = address[4:0];
    reg_wdata = value[15:0];
    reg_write = 1'b1;
    @(negedge refclk);
    reg_write = 1'b0;
  endtask

  task automatic dump_registers();
    $display("dump %0.3f", $realtime);
    for (int address = 0; address < 32; address++) begin
      @(negedge refclk);
      reg_addr = address[4:0];
      #0.1;
      $display("register %0d %0d", address, reg_rdata);
    end
  endtask

  // Apply the events, each line base time_ns kind first second, base 1 timed from cal_done
  initial begin
    int base, kind, first, second;
    longint when_ns;
    real when;
    #0.001;
    if (!$value$plusargs("events=%s", path)) begin
      $display("error no +events file");
      $finish(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error cannot open %s", path);
      $finish(1);
    end
    forever begin
      status = $fscanf(file, "%d %d %d %d %d", base, when_ns, kind, first, second);
      if (status != 5) break;
      if (base == 1) begin
        wait (cal_seen);
        when = cal_time + when_ns;
      end else begin
        when = when_ns;
      end
      if (when > $realtime) #(when - $realtime);
      case (kind)
        0: begin
          main_scale = first * 1.0e-9;
          replica_scale = second * 1.0e-9;
        end
        1: begin
          // Yield once so that the train takes its arguments before the next line is read.
          fork send_bursts(first, second); join_none
          #0;
        end
        2: write_register(first, second);
        4: dump_registers();
        5: begin
          fork send_pattern_bursts(first, second); join_none
          #0;
        end
        3: begin
          dump_registers();
          $display("end %0.3f", $realtime);
          $finish(0);
        end
        default: begin
          $display("error unknown event kind %0d", kind);
          $finish(1);
        end
      endcase
    end
    if (!$feof(file)) begin
      $display("error unparsed line in %s", path);
      $finish(1);
    end
    $fclose(file);
  end

  // Trace of every window
  int window_number = 0;

  always @(posedge refclk) begin
    if (dut.frequency_loop.window_done === 1'b1) begin
      $display("window %0d %0.3f %0d %0d %0d %0d %0d %0d %0d", window_number, $realtime,
               dut.frequency_loop.state, dut.frequency_loop.retrim_active, code,
               dut.frequency_loop.main_count, dut.frequency_loop.replica_count,
               dut.frequency_loop.window_dirty, dut.frequency_loop.usable);
      window_number++;
    end
  end

  // Trace of every trim window
  int phase_windows = 0;

  always @(dut.phase_loop.windows) begin
    if (rst_n === 1'b1 && dut.phase_loop.windows != 16'd0) begin
      #0.01;
      $display("phase %0d %0.3f %0d %0d %0d", phase_windows, $realtime, trim,
               dut.phase_loop.late_votes, dut.phase_loop.early_votes);
      phase_windows++;
    end
  end

  // Flags
  always @(posedge cal_done) begin
    $display("flag cal_done %0.3f", $realtime);
    cal_time = $realtime;
    cal_seen = 1'b1;
  end

  always @(posedge cal_fail) $display("flag cal_fail %0.3f", $realtime);
  always @(posedge dut.retrim_failed) $display("flag retrim_failed %0.3f", $realtime);
  always @(posedge dut.retrim_busy) $display("flag retrim_start %0.3f", $realtime);
  always @(negedge dut.retrim_busy) if (rst_n) $display("flag retrim_end %0.3f", $realtime);
  always @(code) if (rst_n) $display("code %0.3f %0d", $realtime, code);

  // Stop at a flag or at the time limit
  initial begin
    #1.0;
    fork
      begin
        wait (stop_on_flag && (cal_done === 1'b1 || cal_fail === 1'b1));
        #100.0;
      end
      begin
        wait (stop_windows > 0 && phase_windows >= stop_windows);
        #100.0;
      end
      #(stop_time);
    join_any
    dump_registers();
    $display("end %0.3f", $realtime);
    $finish(0);
  end

endmodule
