`timescale 1ns/1ps
// Reset test of rx_logic

module reset_tb;

  logic refclk = 1'b0;
  logic wck = 1'b0;
  logic rep_div = 1'b0;
  logic rst_n = 1'b1;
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

  // Free-running clocks, the rings slightly off the reference
  always #1.0 refclk = ~refclk;
  always #1.05 wck = ~wck;
  always #0.95 rep_div = ~rep_div;

  int checked = 0;
  int unknown = 0;

  task automatic check_bits(input string instant, input string name, input logic [15:0] value,
                            input int width);
    for (int bit_index = 0; bit_index < width; bit_index++) begin
      checked++;
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) begin
        unknown++;
        $display("unknown %s %s %0d", instant, name, bit_index);
      end
    end
  endtask

  task automatic check_outputs(input string instant);
    $display("check %s %0.3f", instant, $realtime);
    check_bits(instant, "code", 16'(code), 10);
    check_bits(instant, "boost", 16'(boost), 2);
    check_bits(instant, "trim", 16'(trim), 5);
    check_bits(instant, "ring_rst", 16'(ring_rst), 1);
    check_bits(instant, "bias_en", 16'(bias_en), 1);
    check_bits(instant, "rx_word", rx_word, 16);
    check_bits(instant, "rx_valid", 16'(rx_valid), 1);
    check_bits(instant, "burst_valid", 16'(burst_valid), 1);
    check_bits(instant, "cal_fail", 16'(cal_fail), 1);
    check_bits(instant, "cal_done", 16'(cal_done), 1);
    for (int address = 0; address < 32; address++) begin
      reg_addr = address[4:0];
      #0.1;
      check_bits(instant, $sformatf("reg_rdata@%0d", address), reg_rdata, 16);
    end
    reg_addr = '0;
  endtask

  // Assert reset with the clocks running, check during and after it
  initial begin
    #7.3 rst_n = 1'b0;
    #60.0;
    check_outputs("asserted");
    rst_n = 1'b1;
    #200.0;
    check_outputs("released");
    $display("checked %0d", checked);
    $display("unknown %0d", unknown);
    $finish(0);
  end

endmodule
