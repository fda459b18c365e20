// Sequencer reset test

`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam real Period = 83.333;

  logic       clk = 1'b0;
  logic       pd;
  logic       dec;
  logic       en_rst_h, en_shr_l, en_smp, en_az, en_az_h, en_az4, en_int, en_fix, en_cmp_l, en_wake, en_park;
  logic [9:0] dout;
  logic       valid, ready;

  int         unknowns = 0;
  int         checks = 0;
  logic [15:0] pattern = 16'hace1;

  always #(Period / 2.0) clk = ~clk;

  sar_logic dut (.*);

  // count every output that is X or Z
  task automatic check(input string when);
    logic [14:0] flags;
    flags = {$isunknown(en_rst_h), $isunknown(en_shr_l), $isunknown(en_smp), $isunknown(en_az), $isunknown(en_az_h),
             $isunknown(en_az4), $isunknown(en_int), $isunknown(en_fix), $isunknown(en_cmp_l), $isunknown(en_wake),
             $isunknown(en_park), $isunknown(dout), $isunknown(valid), $isunknown(ready), 1'b0};
    checks++;
    if (flags != '0) begin
      unknowns += $countones(flags);
      if (unknowns <= 40)
        $display("FAIL at %0.3f ns %s: unknown outputs, EN_RST_H to READY %b, DOUT %b", $realtime, when, flags[14:1],
                 dout);
    end
  endtask

  // check just after every clock edge and at every output change
  always @(clk) begin
    #0.001;
    check(clk ? "after a rising edge" : "after a falling edge");
  end

  always @(en_rst_h, en_shr_l, en_smp, en_az, en_az_h, en_az4, en_int, en_fix, en_cmp_l, en_wake, en_park, dout, valid,
           ready)
    if ($realtime > 0) check("at an output change");

  // leave the comparator's output unknown in power-down, then feed it pseudo-random decisions
  always @(negedge clk) begin
    #5.0;
    pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    dec = pd ? 1'bx : pattern[0];
  end

  initial pd = 1'b1;

  initial begin
    $display("PD high from time 0");
    #0.001;
    check("at time 0");
    #(10 * Period - 0.001);

    $display("PD released, running the wake-up and five conversions");
    #30.0;
    pd = 1'b0;
    #(2 * 24 * Period + 5 * 24 * Period);

    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
