// SAR sequencer and wake-up control

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       pd,
    input  logic       dec,
    output logic       en_rst_h,
    output logic       en_shr_l,
    output logic       en_smp,
    output logic       en_az,
    output logic       en_az_h,
    output logic       en_az4,
    output logic       en_int,
    output logic       en_fix,
    output logic       en_cmp_l,
    output logic       en_wake,
    output logic       en_park,
    output logic [9:0] dout,
    output logic       valid,
    output logic       ready
);

  localparam logic [4:0] Last = 5'd23;

  typedef enum logic [1:0] {
    Park,
    Wait,
    Convert
  } mode_t;

  typedef struct packed {
    logic rst_h;
    logic shr_l;
    logic smp;
    logic az;
    logic az_h;
    logic az4;
    logic integ;
    logic fix;
    logic cmp_l;
    logic wake;
    logic park;
  } phases_t;

  logic [1:0] pd_sync;
  logic       run;
  mode_t      mode, mode_next;
  logic [4:0] count, count_next;
  phases_t    upcoming;
  logic       complete;
  logic [9:1] bits;

  // assert power-down at once, release it through two flops
  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_sync <= 2'b11;
    else pd_sync <= {pd_sync[0], 1'b0};
  end

  assign run = ~pd_sync[1];

  // step through the wait, then through conversions of 24 clocks
  always_comb begin
    if (!run) begin
      mode_next  = Park;
      count_next = Last;
    end else if (mode == Park) begin
      mode_next  = Wait;
      count_next = 5'd0;
    end else if (count == Last) begin
      mode_next  = Convert;
      count_next = 5'd0;
    end else begin
      mode_next  = mode;
      count_next = count + 5'd1;
    end
  end

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      mode  <= Park;
      count <= Last;
    end else begin
      mode  <= mode_next;
      count <= count_next;
    end
  end

  // decode the phases of clock count+1
  function automatic phases_t decode(input mode_t m, input logic [4:0] c);
    logic bit_cycle;
    bit_cycle = c >= 5'd6;
    decode = '0;
    case (m)
      Park: decode.park = 1'b1;
      Wait: begin
        decode.wake  = 1'b1;
        decode.rst_h = c == 5'd0;
        decode.smp   = c != 5'd0 && c != Last;
        decode.az    = c != 5'd0 && c != Last;
        decode.az_h  = c == Last;
        decode.az4   = c == Last;
      end
      default: begin
        decode.rst_h = c == 5'd0 || (bit_cycle && !c[0]);
        decode.shr_l = bit_cycle && !c[0];
        decode.smp   = c == 5'd1;
        decode.az    = c == 5'd1 || c == 5'd2;
        decode.az_h  = c == 5'd3;
        decode.az4   = c == 5'd3;
        decode.integ = c == 5'd4 || c == 5'd5 || (c >= 5'd7 && c[0]);
        decode.fix   = c == 5'd4 || c == 5'd5;
        decode.cmp_l = c == 5'd0 || (bit_cycle && !c[0]);
      end
    endcase
  endfunction

  assign upcoming = decode(mode_next, count_next);

  // change full-clock and low-half enables at the rising edge
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      {en_shr_l, en_smp, en_az, en_az4, en_int, en_fix, en_cmp_l, en_wake} <= '0;
      en_park <= 1'b1;
    end else begin
      en_shr_l <= upcoming.shr_l;
      en_smp   <= upcoming.smp;
      en_az    <= upcoming.az;
      en_az4   <= upcoming.az4;
      en_int   <= upcoming.integ;
      en_fix   <= upcoming.fix;
      en_cmp_l <= upcoming.cmp_l;
      en_wake  <= upcoming.wake;
      en_park  <= upcoming.park;
    end
  end

  // change the high-half enables at the falling edge, so that they never move while CLK is high
  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      en_rst_h <= 1'b0;
      en_az_h  <= 1'b0;
    end else begin
      en_rst_h <= upcoming.rst_h;
      en_az_h  <= upcoming.az_h;
    end
  end

  // register each decision at the rising edge after its strobe
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      bits     <= '0;
      dout     <= '0;
      valid    <= 1'b0;
      ready    <= 1'b0;
      complete <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (mode == Convert && count >= 5'd6 && !count[0]) bits[5'd9-(count-5'd6)/5'd2] <= dec;
      if (mode == Convert && count == Last) complete <= 1'b1;
      if (mode == Convert && count == 5'd0 && complete) begin
        dout  <= {bits, dec};
        valid <= 1'b1;
        ready <= 1'b1;
      end
      if (!run) complete <= 1'b0;
    end
  end

endmodule
