// Sequencer waveform for the datasheet

`timescale 1ns / 1ps

module sar_logic_timing_tb;

  localparam real Period = 83.333;
  localparam logic [9:0] FirstCode = 10'h2d5;
  localparam logic [9:0] SecondCode = 10'h13a;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic       dec = 1'b0;
  logic       en_rst_h, en_shr_l, en_smp, en_az, en_az_h, en_az4, en_int, en_fix, en_cmp_l, en_wake, en_park;
  logic [9:0] dout;
  logic       valid, ready;

  logic [9:0] code = FirstCode;
  int         position = -1;
  int         conversions = 0;
  string      dump;

  always #(Period / 2.0) clk = ~clk;

  sar_logic dut (.*);

  // restart the decision stream at every first-bit integration, the next code on each
  always @(posedge en_fix) begin
    code = conversions == 0 ? FirstCode : SecondCode;
    position = 9;
    conversions++;
  end

  // answer each strobe with the next bit, MSB first, 5 ns after the falling edge
  always @(negedge clk) begin
    if (en_cmp_l && position >= 0) begin
      #5.0;
      dec = code[position];
      position--;
    end
  end

  initial begin
    if (!$value$plusargs("vcd=%s", dump)) dump = "sar_logic_timing_tb.vcd";
    $dumpfile(dump);
    $dumpvars(1, sar_logic_timing_tb);
    $display("timing: PD high for four clocks");
    #(4 * Period + 20.0);

    // release PD 20 ns after a falling edge, so edge 1 follows about 22 ns later
    pd = 1'b0;
    $display("timing: PD released at %0.3f ns", $realtime);
    #(80 * Period);

    $display("timing: %0d conversions started, DOUT %h at the end", conversions, dout);
    $finish;
  end

endmodule
