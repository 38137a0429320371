`timescale 1ps/1fs
// Data-path testbench around rx_logic

// Instance paths inside rx_logic, set by the Python bench
`ifndef DETECTOR
  `define DETECTOR dut.detector
`endif
`ifndef BUFFER
  `define BUFFER dut.elastic_buffer
`endif
`ifndef CHECKER
  `define CHECKER dut.prbs_checker
`endif

module datapath_tb;

  localparam real REF_PERIOD = 2000.0;
  localparam real DATA_AFTER_CLOCK = 50.0;
  localparam int  MAX_WORDS = 65536;

  logic        refclk = 1'b0;
  logic        rst_n = 1'b1;
  logic        wck = 1'b0;
  logic [7:0]  qa = '0;
  logic [7:0]  qb = '0;
  logic [7:0]  qe = '0;
  logic        rep_div = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [9:0]  code;
  logic [1:0]  boost;
  logic [4:0]  trim;
  logic        ring_rst, bias_en;
  logic [15:0] reg_rdata, rx_word;
  logic        rx_valid, burst_valid, cal_fail, cal_done;

  rx_logic dut (.*);

  // Schedule from the Python bench
  real         rise [MAX_WORDS];
  real         fall [MAX_WORDS];
  logic [15:0] raw_word [MAX_WORDS];
  int          words;
  real         ref_phase;
  real         start;
  int          end_run;
  int          control;
  int          log_file;
  logic        playing = 1'b0;
  logic        finished = 1'b0;

  initial begin
    string schedule_path, log_path;
    int    file, status;
    real   rise_time, fall_time;
    int    value;

    if (!$value$plusargs("schedule=%s", schedule_path) || !$value$plusargs("log=%s", log_path)) begin
      $display("datapath_tb: +schedule= and +log= are required");
      $fatal(1);
    end
    if (!$value$plusargs("ref_phase=%f", ref_phase)) ref_phase = 0.0;
    if (!$value$plusargs("end_run=%d", end_run)) end_run = 0;
    if (!$value$plusargs("control=%d", control)) control = 5;

    // Read the schedule
    file = $fopen(schedule_path, "r");
    if (file == 0) begin
      $display("datapath_tb: cannot open %s", schedule_path);
      $fatal(1);
    end
    words = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%f %f %h\n", rise_time, fall_time, value);
      if (status == 3) begin
        if (words == MAX_WORDS) begin
          $display("datapath_tb: more than %0d words in %s", MAX_WORDS, schedule_path);
          $fatal(1);
        end
        rise[words] = rise_time;
        fall[words] = fall_time;
        raw_word[words] = value[15:0];
        words = words + 1;
      end else if (status != -1) begin
        $display("datapath_tb: unparsed line after word %0d in %s", words, schedule_path);
        $fatal(1);
      end
    end
    $fclose(file);
    if (words == 0) begin
      $display("datapath_tb: no words in %s", schedule_path);
      $fatal(1);
    end
    log_file = $fopen(log_path, "w");
    $display("datapath_tb: %0d words scheduled", words);
  end

  // Reference clock at its own fixed phase
  initial begin
    #(ref_phase + 1.0);
    forever begin
      refclk = 1'b1;
      #(REF_PERIOD / 2);
      refclk = 1'b0;
      #(REF_PERIOD / 2);
    end
  end

  // Replica divider, free-running at the reference rate
  initial begin
    #(733.0);
    forever begin
      rep_div = ~rep_div;
      #(REF_PERIOD / 2);
    end
  end

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge refclk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge refclk);
    reg_write = 1'b0;
  endtask

  // Reset, override and detector settings
  initial begin
    #(1000.0);
    rst_n = 1'b0;
    #(19000.0);
    rst_n = 1'b1;
    repeat (8) @(posedge refclk);
    write_register(5'h00, control[15:0]);
    if (end_run != 0) write_register(5'h06, end_run[15:0]);
    reg_addr = 5'h13;

    // Start the word clock on the reference grid once the rings leave reset
    wait (ring_rst === 1'b0);
    start = (($realtime / REF_PERIOD) + 2.0);
    start = $floor(start) * REF_PERIOD;
    #(start - $realtime);
    $display("datapath_tb: word clock starts at %0.1f ns", start / 1000.0);
    playing = 1'b1;
  end

  // Word clock and demux words
  initial begin
    wait (playing);
    for (int n = 0; n < words; n++) begin
      #(start + rise[n] - $realtime);
      wck = 1'b1;
      fork
        begin
          #(DATA_AFTER_CLOCK);
          for (int k = 0; k < 8; k++) begin
            qa[k] = raw_word[n][2*k];
            qb[k] = raw_word[n][2*k+1];
          end
        end
      join_none
      #(start + fall[n] - $realtime);
      wck = 1'b0;
    end
    finished = 1'b1;

    // Keep the word clock running on idle words
    qa = '0;
    qb = '0;
    forever begin
      #(start + rise[words - 1] + REF_PERIOD - $realtime);
      start = start + REF_PERIOD;
      wck = 1'b1;
      #(REF_PERIOD / 2);
      wck = 1'b0;
    end
  end

  // Log every reference cycle
  int cycle = 0;

  always @(negedge refclk) begin
    if (playing && !finished) begin
      $fwrite(log_file, "R %0d %0d %h %0d %0d %0d %0d %0d %0d %0d %0d %h %0d %0d\n", cycle, rx_valid, rx_word,
              burst_valid, `BUFFER.drops, `BUFFER.repeats, `CHECKER.burst_errors,
              `CHECKER.error_count, `CHECKER.burst_count, `BUFFER.fill_high,
              `BUFFER.fill_low, `CHECKER.gen_word, `BUFFER.running, `BUFFER.fill);
      cycle = cycle + 1;
    end
  end

  // Log each burst start in the word clock domain
  int word_cycle = 0;

  always @(negedge wck) begin
    if (playing) begin
      if (`DETECTOR.burst_start) begin
        $fwrite(log_file, "S %0d %0d\n", word_cycle, `DETECTOR.offset);
      end
      word_cycle = word_cycle + 1;
    end
  end

  // Read the counters through the register port and close
  initial begin
    wait (finished);
    for (int address = 16; address <= 20; address++) begin
      @(negedge refclk);
      reg_addr = 5'(address);
      #(REF_PERIOD / 4);
      $fwrite(log_file, "G %0d %0d\n", address, reg_rdata);
    end
    $fwrite(log_file, "E %0d %0d %0d\n", code, cal_fail, cal_done);
    $fclose(log_file);
    $display("datapath_tb: %0d reference cycles logged", cycle);
    $finish;
  end

endmodule
