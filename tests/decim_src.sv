// decim_src: the decimator bench's bitstream source (tests/decim_tb.sv), a stand-in for the channel
// until its real-number model exists: an ideal first-order delta-sigma loop. Each falling edge of the
// 384 kHz clock it integrates u plus a dither (uniform, +-512 or less so that u + dither stays within
// 0 .. full scale; xorshift32 from a fixed seed, so that both simulators see the same bits) and gives
// bs = 1, taking one full scale off, when the sum reaches full scale; bs changes at the falling edge,
// as the channel's comparator hands its bit on.
`timescale 1ns / 1ps
module decim_src (
    input  logic        clk,
    input  logic [16:0] u,        // 0 .. 65536 = 0 .. full scale
    output logic        bs
);
  logic [31:0] prng;
  int v;                          // loop state, 0 .. 65535
  int a, ue;                      // dither amplitude, u with dither

  initial begin
    prng = 32'h1234_5678;         // fixed seed
    v = 20000;                    // an arbitrary start
    bs = 1'b0;
    #1;                           // past time 0, where the clock's first value may count as an edge
    forever begin
      @(negedge clk);
      prng = prng ^ (prng << 13);
      prng = prng ^ (prng >> 17);
      prng = prng ^ (prng << 5);
      a = int'(u);
      if (65536 - int'(u) < a) a = 65536 - int'(u);
      if (a > 512) a = 512;
      ue = (a == 0) ? int'(u) : int'(u) + int'(prng % 32'(2 * a)) - a;
      v = v + ue;
      if (v >= 65536) begin
        v = v - 65536;
        bs = 1'b1;
      end else begin
        bs = 1'b0;
      end
    end
  end
endmodule
