// jb_decim: the sinc-squared decimator of Jabot-redox (synthesisable SystemVerilog).
//
// A second-order CIC (Hogenauer) on the channel's 1-bit bitstream: two integrators at the bitstream
// clock, a decimation by R = 128, two combs at the output rate. Clock 384 kHz (the bitstream clock),
// output rate 384 kHz / 128 = 3 kHz, marked by a one-cycle `valid` strobe.
//   clk   bitstream clock, 384 kHz; everything acts at its rising edge
//   rst   synchronous reset, active high: every register to 0 at the next rising edge
//   bs    the bitstream (1 = the DAC removed a packet), sampled at the rising edge
//   word  the CIC output, 0 .. R^2 = 16384; held between strobes
//   code  round(word / 16) saturated at 1023 (10 bits); held between strobes
//   valid high for the one cycle after the edge that wrote a new word and code
//
// Timing: frame k is the 128 bits taken at edges 128k .. 128k+127 after the reset's release. At edge
// 128k+127 (the frame's last bit) word and code take
//   word(k) = sum_{d = 0}^{2R-2} h(d) bs(128k+127-d),  h(d) = d+1 for d < R, 2R-1-d for d >= R,
// the frame and the one before it weighted 1..128..1 from the newest bit back (the two boxcars of
// sinc^2 in a row; sum of h = R^2 = 16384), with the bits before the release counted as 0; valid is
// high in the cycle after that edge. The first word after reset thus covers one frame (weights 1..128).
//
// Widths: the output of an N-th order CIC spans N log2(R) bits more than its input (Hogenauer):
// 0 .. R^2 = 2^14 here for a 0/1 input, which needs 15 bits. Every register is 15 bits wide and wraps
// modulo 2^15: the integrators overflow freely, and since the true output fits in 15 bits, the combs'
// differences taken modulo 2^15 are exact. No register is narrower than the output (a narrower
// integrator would lose the multiples of its modulus that the combs must cancel).
// Rounding: code = (word + 8) >> 4, i.e. round half up; 16376 .. 16384 would round to 1024 and
// saturate at 1023 (16384 is the all-ones input, full scale).
`timescale 1ns / 1ps
module jb_decim (
    input  logic        clk,
    input  logic        rst,
    input  logic        bs,
    output logic [14:0] word,
    output logic [9:0]  code,
    output logic        valid
);
  localparam int R  = 128;          // decimation ratio (a power of two: the frame counter wraps at R)
  localparam int W  = 15;           // word and register width: 2 log2(R) + 1
  localparam int CW = 7;            // frame counter: 0 .. R-1

  logic [CW-1:0] n;                 // bits taken in the current frame
  logic [W-1:0]  i1, i2;            // integrators, modulo 2^W
  logic [W-1:0]  i2d;               // comb 1's delay: i2 at the end of the previous frame
  logic [W-1:0]  c1d;               // comb 2's delay: comb 1's output of the previous frame

  // the integrators' next values: i2 takes i1 with the bit just taken, so that the newest bit
  // enters the word with weight 1 at the edge that takes it
  wire [W-1:0] i1_next = i1 + W'(bs);
  wire [W-1:0] i2_next = i2 + i1_next;
  wire [W-1:0] c1      = i2_next - i2d;   // comb 1
  wire [W-1:0] c2      = c1 - c1d;        // comb 2: the new word

  // code: round half up, saturated. w8 = word + 8 <= 16392 still fits in W bits; w8[14] set
  // (w8 >= 16384) is a rounded code of 1024, which saturates
  /* verilator lint_off UNUSEDSIGNAL */  // w8[3:0]: the fraction below the code's LSB, rounded off
  wire [W-1:0] w8 = c2 + W'(8);
  /* verilator lint_on UNUSEDSIGNAL */
  wire [9:0] code_next = w8[14] ? 10'd1023 : w8[13:4];

  always_ff @(posedge clk) begin
    if (rst) begin
      n     <= '0;
      i1    <= '0;
      i2    <= '0;
      i2d   <= '0;
      c1d   <= '0;
      word  <= '0;
      code  <= '0;
      valid <= 1'b0;
    end else begin
      n     <= n + 1'b1;            // wraps at R (a power of two)
      i1    <= i1_next;
      i2    <= i2_next;
      valid <= 1'b0;
      if (n == CW'(R - 1)) begin    // the frame's last bit: decimate
        i2d   <= i2_next;
        c1d   <= c1;
        word  <= c2;
        code  <= code_next;
        valid <= 1'b1;
      end
    end
  end
endmodule
