// Behavioural model of the analog part

`timescale 1ns / 1ps

module analog_model (
    input  logic clk,
    input  logic en_rst_h,
    input  logic en_shr_l,
    input  logic en_smp,
    input  logic en_az,
    input  logic en_az_h,
    input  logic en_az4,
    input  logic en_int,
    input  logic en_fix,
    input  logic en_cmp_l,
    input  logic en_wake,
    input  logic en_park,
    input  logic dec,
    input  real  vin,
    output logic decision,
    output logic conflict
);

  localparam real Vref = 0.52;
  localparam real Offset = 3e-3;
  localparam real Fraction = 1.0 / 16.0;

  logic rst, shr, az, rv, cm, plus, minus, strobe, ac;
  logic smp_late, rv_late, cm_late, shr_late, plus_late, minus_late, az_late, ac_late;
  logic s_smp, s_rv, s_cm, s_sh, s_is, s_ix, s_sz, s_az, s_ac;
  logic used_plus, used_minus;
  real  c1, c2, residue, held, stored;

  // gate the raw phases by their clock half
  assign rst    = en_rst_h & clk;
  assign shr    = en_shr_l & ~clk;
  assign az     = en_az | (en_az_h & clk);
  assign rv     = en_smp | rst | shr | en_park;
  assign cm     = rst | en_int;
  assign plus   = en_int & (en_fix | ~dec);
  assign minus  = en_int & ~en_fix & dec;
  assign strobe = en_cmp_l & ~clk;
  assign ac     = (en_az4 & ~clk) | (en_wake & az);

  // close each switch one delay after its phase starts, open it at once
  // The phase generator's delays are about 2.3 ns, and they also swallow shorter pulses.
  assign #2 smp_late   = en_smp;
  assign #2 rv_late    = rv;
  assign #2 cm_late    = cm;
  assign #2 shr_late   = shr;
  assign #2 plus_late  = plus;
  assign #2 minus_late = minus;
  assign #2 az_late    = az;
  assign #2 ac_late    = ac;

  assign s_smp = smp_late;
  assign s_rv  = rv & rv_late;
  assign s_cm  = cm & cm_late;
  assign s_sh  = shr & shr_late;
  assign s_is  = plus & plus_late;
  assign s_ix  = minus & minus_late;
  assign s_sz  = az_late | en_park;
  assign s_az  = az & az_late;
  assign s_ac  = ac & ac_late;

  // flag switches that short two driven nodes, and an integration whose sign changes
  assign conflict = (s_smp & s_cm) | (s_sh & (s_smp | s_cm)) | ((s_is | s_ix) & s_rv) | (s_is & s_ix) |
      (used_plus & used_minus);

  always @(posedge s_is) used_plus = 1'b1;
  always @(posedge s_ix) used_minus = 1'b1;

  always @(negedge en_int) begin
    used_plus  = 1'b0;
    used_minus = 1'b0;
  end

  initial begin
    c1       = 0.0;
    c2       = 0.0;
    residue  = 0.0;
    held     = 0.0;
    stored   = 0.0;
    decision = 1'b0;
    used_plus  = 1'b0;
    used_minus = 1'b0;
  end

  // null the OTA's offset onto CA, and pass it to CS directly while they are joined, else by averaging
  // The correction is exact only once CS has been written, so a missed write shows in the codes.
  always @(posedge s_ac) if (!s_az) stored = stored + Fraction * (held - stored);

  always @(s_ac, s_az, en_park) begin
    if (s_az) held = Offset;
    if (s_ac && s_az) stored = held;
    if (en_park) begin
      held   = 0.0;
      stored = 0.0;
    end
  end

  // add the residual offset at the release of the summing nodes and at every integration
  always @(negedge s_sz) residue = residue + (Offset - stored);
  always @(posedge s_is, posedge s_ix) residue = residue + (Offset - stored);

  // move charge as the switches stand
  always @(s_smp, s_rv, s_cm, s_sh, s_is, s_ix, s_sz, en_park, vin) begin
    if (en_park) begin
      c1 = 0.0;
      c2 = 0.0;
    end

    if (s_smp) begin
      c1 = Vref;
      if (s_rv) c2 = vin;
    end

    if (s_cm && s_rv) c2 = 0.0;

    if (s_sh && s_rv) begin
      c1 = (c1 + c2) / 2.0;
      c2 = c1;
    end

    if (s_cm && (s_is || s_ix)) begin
      residue = s_is ? residue + c2 : residue - c2;
      c2 = 0.0;
    end

    if (s_sz) residue = 0.0;
  end

  // decide at the strobe and hold until the next one
  always @(posedge strobe) decision <= residue > 0.0;

endmodule
