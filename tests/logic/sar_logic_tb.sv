// Sequencer testbench around the ADC model

`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real Period = 83.333;
  localparam real Lsb = 0.52 * 2.0 / 1024.0;
  localparam real Tcq = 0.3;
  localparam int Cycle = 24;

  // rising edges after PD falls, the first edge after the release being edge 1
  // The two synchroniser flops take edges 1 and 2, the wait runs from edge 3 for 24 clocks, and
  // the first conversion's code loads at clock 2 of the second conversion.
  localparam int WakeEdge = 3;
  localparam int FirstLoadEdge = WakeEdge + 2 * Cycle + 1;

  logic       clk = 1'b0;
  logic       pd;
  logic       dec;
  logic       en_rst_h, en_shr_l, en_smp, en_az, en_az_h, en_az4, en_int, en_fix, en_cmp_l, en_wake, en_park;
  logic [9:0] dout;
  logic       valid, ready;

  real        vin = 0.0;
  logic       hold = 1'b0;
  logic       hold_level = 1'b0;
  logic       decision, conflict;
  logic [10:0] delayed;

  int         failures = 0;
  int         compared = 0;
  int         edge_index = 0;
  int         loads = 0;
  int         last_load = 0;
  logic       valid_before = 1'b0;
  logic [9:0] dout_before = '0;
  realtime    last_rise = 0;

  always #(Period / 2.0) clk = ~clk;

  sar_logic dut (.*);

  // delay the enables by the logic's clock-to-output time, as in the transistor benches
  assign #(Tcq) delayed = {en_rst_h, en_shr_l, en_smp, en_az, en_az_h, en_az4, en_int, en_fix, en_cmp_l, en_wake,
                           en_park};

  analog_model model (
      .clk(clk),
      .en_rst_h(delayed[10]),
      .en_shr_l(delayed[9]),
      .en_smp(delayed[8]),
      .en_az(delayed[7]),
      .en_az_h(delayed[6]),
      .en_az4(delayed[5]),
      .en_int(delayed[4]),
      .en_fix(delayed[3]),
      .en_cmp_l(delayed[2]),
      .en_wake(delayed[1]),
      .en_park(delayed[0]),
      .dec(dec),
      .vin(vin),
      .decision(decision),
      .conflict(conflict)
  );

  assign dec = hold ? hold_level : decision;

  task automatic fail(input string what);
    failures++;
    if (failures <= 50) $display("FAIL at %0.1f ns: %s", $realtime, what);
    if (failures == 51) $display("further failures are counted but not printed");
  endtask

  function automatic int ideal_code(input real volts);
    int code;
    code = $rtoi($floor(volts / Lsb)) + 512;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  // count the edges since the last release
  always @(negedge pd) begin
    edge_index   = 0;
    loads        = 0;
    last_load    = 0;
    valid_before = 1'b0;
  end

  always @(posedge clk) begin
    last_rise = $realtime;
    if (!pd) edge_index++;
  end

  // check the outputs one nanosecond after each rising edge while running
  always @(posedge clk) begin
    #1;
    if (!pd) begin
      if (valid) begin
        if (valid_before) fail("VALID high for more than one clock");
        if (loads == 0 && edge_index != FirstLoadEdge)
          fail($sformatf("first load at edge %0d after the release, expected %0d", edge_index, FirstLoadEdge));
        if (loads > 0 && edge_index - last_load != Cycle)
          fail($sformatf("load %0d clocks after the previous one, expected %0d", edge_index - last_load, Cycle));
        if (!ready) fail("READY low at a load");
        loads++;
        last_load = edge_index;
      end else begin
        if (dout != dout_before) fail($sformatf("DOUT moved from %0d to %0d without VALID", dout_before, dout));
        if (loads == 0 && ready) fail($sformatf("READY high at edge %0d, before the first load", edge_index));
        if (loads > 0 && !ready) fail("READY fell while running");
        if (loads == 0 && edge_index == FirstLoadEdge) fail("no load at the expected first load edge");
        if (loads > 0 && edge_index - last_load == Cycle) fail("no load one conversion after the previous one");
      end

      if (en_wake !== (edge_index >= WakeEdge && edge_index < WakeEdge + Cycle))
        fail($sformatf("EN_WAKE is %b at edge %0d after the release", en_wake, edge_index));
      if (en_park !== (edge_index < WakeEdge))
        fail($sformatf("EN_PARK is %b at edge %0d after the release", en_park, edge_index));

      valid_before = valid;
      dout_before  = dout;
    end
  end

  // check the parked state at every edge while PD is high, and at once when PD rises
  task automatic check_parked(input string when);
    if ({en_rst_h, en_shr_l, en_smp, en_az, en_az_h, en_az4, en_int, en_fix, en_cmp_l, en_wake} !== '0)
      fail($sformatf("an enable is high %s", when));
    if (en_park !== 1'b1) fail($sformatf("EN_PARK low %s", when));
    if (valid !== 1'b0 || ready !== 1'b0) fail($sformatf("VALID or READY high %s", when));
    if (dout !== '0) fail($sformatf("DOUT is %0d %s", dout, when));
  endtask

  always @(clk) begin
    #1;
    if (pd) check_parked("in power-down");
  end

  always @(posedge pd) begin
    #1;
    check_parked("1 ns after PD rose");
    dout_before = dout;
  end

  // catch VALID in power-down and DOUT between edges
  always @(posedge valid) if (pd) fail("VALID rose in power-down");

  always @(dout) if (!pd && $realtime != last_rise) fail("DOUT moved between clock edges");

  always @(posedge conflict) fail("the model's switches short two driven nodes or change sign in an integration");

  // catch a half-clock enable that moves in its own clock half, where the phase generator would pass a glitch
  always @(delayed[10] or delayed[6]) if (!pd && clk) fail("EN_RST_H or EN_AZ_H moved while CLK was high");

  always @(delayed[9] or delayed[5] or delayed[2])
    if (!pd && !clk) fail("EN_SHR_L, EN_AZ4 or EN_CMP_L moved while CLK was low");

  // wait for the next load and compare its code
  task automatic expect_code(input int expected, input string label);
    int waited;
    waited = 0;
    do begin
      @(posedge clk);
      #1;
      waited++;
    end while (!valid && waited <= FirstLoadEdge + Cycle);
    compared++;
    if (!valid) fail($sformatf("%s: no load", label));
    else if (dout != expected) fail($sformatf("%s: code %0d, expected %0d", label, dout, expected));
  endtask

  // convert an input set just after a load, so that the next load carries its code
  // The input moves away in clock 3, so a sample taken in any other clock than clock 2 gives a wrong code.
  task automatic convert(input real volts, input string label);
    vin = volts;
    @(posedge clk);
    #20.0;
    vin = volts > 0.0 ? volts - 0.3 : volts + 0.3;
    expect_code(ideal_code(volts), $sformatf("%s, %0.6f V", label, volts));
  endtask

  // release PD at an offset after a rising edge and check the first code
  task automatic wake(input real offset, input real volts, input string label);
    vin = volts;
    @(posedge clk);
    #(offset);
    pd = 1'b0;
    expect_code(ideal_code(volts), $sformatf("first code after %s, %0.6f V", label, volts));
  endtask

  int seed = 7;

  function automatic real random_input();
    return ($urandom(seed) % 1000001) / 1000000.0 * 1.06 - 0.53;
  endfunction

  real inputs[$];
  real offset;

  initial pd = 1'b1;

  initial begin
    // wake up from power-up
    $display("wake-up from power-up");
    #(10 * Period);
    wake(30.0, 0.1234, "power-up");

    // convert inputs across full scale and beyond both ends
    $display("codes across full scale");
    inputs = '{-0.6, -0.53, -0.5, -0.45, -0.3, -0.1, -0.02, 0.05, 0.2, 0.35, 0.49, 0.5, 0.53, 0.6};
    foreach (inputs[i]) convert(inputs[i], "full scale");

    // convert inputs a third of an LSB either side of zero and of the major transitions
    $display("codes near zero and at bit transitions");
    inputs = '{-2.7, -1.7, -0.7, 0.3, 1.3, 2.3, 63.7, 64.3, 127.7, 128.3, 255.7, 256.3, 383.7, 384.3,
               -127.7, -128.3, -255.7, -256.3, -383.7, -384.3, 510.7, 511.3, -510.7, -511.7};
    foreach (inputs[i]) convert(inputs[i] * Lsb, "transition");

    // convert random inputs
    $display("codes of 40 random inputs");
    repeat (40) convert(random_input(), "random");

    // hold the decisions low, then high, for four conversions each
    $display("decisions held low, then high");
    hold_level = 1'b0;
    hold = 1'b1;
    repeat (4) expect_code(0, "decisions held low");
    hold_level = 1'b1;
    repeat (4) expect_code(1023, "decisions held high");
    hold = 1'b0;
    convert(-0.2, "after the held decisions");

    // pulse PD for one clock in the middle of a conversion
    $display("PD pulse of one clock");
    repeat (9) @(posedge clk);
    #20.0;
    pd = 1'b1;
    vin = 0.377;
    #(Period);
    pd = 1'b0;
    expect_code(ideal_code(vin), "first code after a PD pulse of one clock");
    convert(-0.377, "second code after a PD pulse of one clock");

    // pulse PD for one clock during the wake-up wait
    $display("PD pulses during the wake-up");
    vin = -0.0421;
    pd = 1'b1;
    #(3 * Period);
    pd = 1'b0;
    repeat (12) @(posedge clk);
    #5.0;
    pd = 1'b1;
    #(Period);
    pd = 1'b0;
    expect_code(ideal_code(vin), "first code after a PD pulse in the wait");

    // pulse PD for a third of a clock while the synchroniser releases
    pd = 1'b1;
    #(3 * Period);
    pd = 1'b0;
    @(posedge clk);
    #50.0;
    pd = 1'b1;
    #(Period / 3.0);
    pd = 1'b0;
    expect_code(ideal_code(vin), "first code after a PD pulse in the synchroniser");

    // hold PD for 10 us
    $display("PD pulse of 10 us");
    repeat (5) @(posedge clk);
    pd = 1'b1;
    #10000.0;
    wake(60.0, 0.2718, "a PD pulse of 10 us");

    // release PD at 16 points of the clock period
    $display("PD released at 16 clock phases");
    for (int step = 0; step < 16; step++) begin
      repeat (5) @(posedge clk);
      #7.0;
      pd = 1'b1;
      #(3 * Period);
      offset = (step + 0.5) * Period / 16.0;
      wake(offset, random_input(), $sformatf("a release %0.1f ns after the edge", offset));
    end

    $display("%0d codes compared", compared);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a run that hangs
  initial begin
    #20ms;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
