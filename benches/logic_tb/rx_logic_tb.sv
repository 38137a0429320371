`timescale 1ns/1fs
// Ring model testbench for rx_logic

module rx_logic_tb;

  localparam int CODES = 1024;
  localparam real REFERENCE_PERIOD = 2.0;
  localparam real DATA_WORD_PERIOD = 2.0;
  localparam real DATA_DELAY = 0.1;

  logic refclk = 1'b0;
  logic rst_n = 1'b1;
  logic wck = 1'b0;
  logic rep_div = 1'b0;
  logic [7:0] qa = '0;
  logic [7:0] qb = '0;
  logic [4:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_write = 1'b0;

  logic [9:0] code;
  logic [1:0] boost;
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
  bit [6:0] prbs_state = 7'h7f;
  int burst_offset = 0;

  task automatic send_burst();
    for (int index = 0; index < burst_offset; index++) line_bits.push_back(1'b0);
    burst_offset = (burst_offset + 5) % 16;
    for (int index = 0; index < 8; index++) line_bits.push_back(index % 2 == 0);
    for (int index = 0; index < 56; index++) begin
      line_bits.push_back(prbs_state[6] ^ prbs_state[5]);
      prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
    end
  endtask

  task automatic send_bursts(input int count, input int period_ps);
    for (int index = 0; index < count; index++) begin
      send_burst();
      #(period_ps * 1.0e-3);
    end
  endtask

  // Drive each demux word just after the word clock
  always @(posedge wck) begin
    logic [15:0] raw;
    raw = '0;
    if (line_bits.size() > 0) begin
      for (int index = 0; index < 16; index++) begin
        if (line_bits.size() > 0) raw[index] = line_bits.pop_front();
      end
    end
    if (raw != '0 || qa != '0 || qb != '0) begin
      #(DATA_DELAY);
      for (int k = 0; k < 8; k++) begin
        qa[k] = raw[2*k];
        qb[k] = raw[2*k+1];
      end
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
      #(stop_time);
    join_any
    dump_registers();
    $display("end %0.3f", $realtime);
    $finish(0);
  end

endmodule
