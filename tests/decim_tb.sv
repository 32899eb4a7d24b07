// decim_tb: self-checking bench of the sinc-squared decimator rtl/jb_decim.sv, run in Icarus (-g2012)
// and in Verilator (--binary --timing) by benches/decim.py, which adds up the two counts.
//
// Stimulus: a bitstream source drives the decimator's bs at the falling edge of the 384 kHz clock (as
// the channel's comparator hands its bit on); the decimator takes it at the rising edge. The source is
// the one instance `src` (module decim_src, tests/decim_src.sv): an ideal first-order delta-sigma loop on an input
// level u (0 .. 65536 = 0 .. full scale) with a dither from a fixed-seed xorshift generator. The
// channel's real-number model can take its place on the same net bs; nothing else in the bench reads the
// source, and the reference reads only the bits that the decimator took.
// Reference: every rising edge out of reset stores bs; at each frame's last edge (the 128th since the
// release) the bench computes the word by the definition in the header of rtl/jb_decim.sv (the last
// 255 bits weighted 1..128..1, bits before the release 0) and the code as min(1023, (word + 8) / 16).
// Checks, at every falling edge once the first reset edge has passed:
//   - no X or Z on word, code or valid (the reset test: from power-up and after each reset);
//   - valid high exactly in the cycle after each frame's last edge, low elsewhere (in reset too);
//   - word and code equal the reference, held between strobes, 0 in reset.
// And per DC level, the mean of 22 settled words within 16 (one code) of 16384 u / 65536: the scale of
// the whole chain, independent of the reference's arithmetic (a first-order loop's sinc-squared
// words average to the input within ~4 here; design figure from a 21-word run of the same loop).
// Sequence: power-up reset; ten DC levels, 24 words each, from 0 to all ones (saturation); a sine
// of 0.25 FS on 0.5 FS at 372 Hz, 256 words; a one-cycle reset mid-frame; a reset held 300 cycles;
// 4 words after each. The integrators take ~33,000 ones between resets, past their 2^14 and 2^15
// wraps. Prints "DECIM_TB FAIL ..." for the first 20 failures, then words, checks, a signature of the
// bitstream and words (equal in both simulators) and "DECIM_TB failures = N" as its last line.
`timescale 1ns / 1ps
module decim_tb;
  localparam realtime TH = 1302.083;      // half period, ns: 384 kHz
  localparam int R = 128;
  localparam int FS = 65536;              // u of full scale

  logic clk;
  logic rst;
  logic [16:0] u;
  logic bs;
  logic [14:0] word;
  logic [9:0] code;
  logic valid;

  // the clock starts low at time 0, whose assignment counts as a falling edge from X in Icarus and
  // maybe not in Verilator: every process that waits for an edge starts 1 ns later
  initial begin
    clk = 1'b0;
    forever #(TH) clk = ~clk;
  end

  // ---- the bitstream source: swap for the model here ----
  decim_src src (.clk(clk), .u(u), .bs(bs));

  jb_decim dut (.clk(clk), .rst(rst), .bs(bs), .word(word), .code(code), .valid(valid));

  // ---- reference and checks, one process: each rising edge, then the falling edge after it ----
  logic hist[256];                       // the bits that the decimator took since the last reset edge
  int nedge;                             // rising edges out of reset since the last reset edge
  logic armed;                           // the first reset edge has passed
  logic exp_valid;
  logic [14:0] exp_word;
  logic [9:0] exp_code;
  logic [31:0] signature;
  int n_checks, n_fail, n_words;

  function automatic int ref_word(input int e);
    int s = 0;
    for (int d = 0; d < 2 * R - 1; d++)
      if (e - d >= 0 && hist[(e - d) % 256]) s += (d < R) ? d + 1 : 2 * R - 1 - d;
    return s;
  endfunction

  task automatic fail(input string what);
    n_fail++;
    if (n_fail <= 20) $display("DECIM_TB FAIL t=%0t edge %0d: %s", $time, nedge, what);
  endtask

  initial begin
    nedge = 0;
    armed = 1'b0;
    exp_valid = 1'b0;
    exp_word = '0;
    exp_code = '0;
    signature = 32'd1;
    n_checks = 0;
    n_fail = 0;
    n_words = 0;
    #1;                                  // past time 0 (see the clock)
    forever begin
      // the rising edge: the reference takes the bit as the decimator does
      @(posedge clk);
      if (rst) begin
        armed = 1'b1;
        nedge = 0;
        exp_valid = 1'b0;
        exp_word = '0;
        exp_code = '0;
      end else begin
        hist[nedge % 256] = bs;
        signature = signature * 32'd31 + {31'd0, bs};
        exp_valid = (nedge % R == R - 1);
        if (exp_valid) begin
          int w, c;
          w = ref_word(nedge);
          c = (w + 8) / 16;                // round half up
          if (c > 1023) c = 1023;          // saturate
          exp_word = 15'(w);
          exp_code = 10'(c);
        end
        nedge++;
      end
      // the falling edge after it: the decimator's outputs against the reference
      @(negedge clk);
      if (armed) begin
        n_checks++;
        // an X or Z bit makes the reduction X (Icarus 13's $isunknown on a concatenation of these
        // outputs read known values as unknown in this bench)
        if ((^{word, code, valid}) === 1'bx) begin
          fail($sformatf("X or Z on an output: word %b code %b valid %b", word, code, valid));
        end else begin
          if (valid !== exp_valid) fail($sformatf("valid %b, expected %b", valid, exp_valid));
          if (word !== exp_word) fail($sformatf("word %0d, expected %0d", word, exp_word));
          if (code !== exp_code) fail($sformatf("code %0d, expected %0d", code, exp_code));
        end
        if (exp_valid) begin
          n_words++;
          signature = signature * 32'd31 + {17'd0, word};
        end
      end
    end
  end

  // ---- the sequence: inputs change a quarter period after a falling edge, half a period from the
  //      rising edge that the decimator acts on and from the falling edge at which the source reads u ----
  task automatic quarter_after_fall;
    @(negedge clk);
    #(TH / 2);
  endtask

  // waits for the falling edge at which the reference expects a strobe
  task automatic next_word;
    do @(negedge clk); while (!exp_valid);
  endtask

  // a DC level for n words; the mean of the words after the first two against the input
  task automatic dc(input int level, input int n);
    int sum = 0;
    real mean, expect_w;
    quarter_after_fall();
    u = 17'(level);
    for (int k = 0; k < n; k++) begin
      next_word();
      if (k >= 2) sum += int'(word);
    end
    mean = real'(sum) / real'(n - 2);
    expect_w = 16384.0 * real'(level) / real'(FS);
    n_checks++;
    if (mean - expect_w > 16.0 || expect_w - mean > 16.0)
      fail($sformatf("DC u=%0d: mean word %.2f, expected %.2f", level, mean, expect_w));
    $display("DECIM_TB DC u=%0d mean_word=%.2f expected=%.2f", level, mean, expect_w);
  endtask

  // the sine, 0.25 FS on 0.5 FS at 372 Hz, for n words' worth of bits
  task automatic sine(input int n);
    for (int k = 0; k < n * R; k++) begin
      quarter_after_fall();
      u = 17'(32768 + $rtoi(16384.0 * $sin(6.283185307179586 * 372.0 / 384000.0 * real'(k))));
    end
  endtask

  // the DC levels, u: 0, ~1 code, 1 %, 10 %, 1/4, 1/2, 2/3, 0.9, 1023/1024 FS, all ones
  int levels[10] = '{0, 64, 655, 6554, 16384, 32768, 43691, 58982, 65472, 65536};

  initial begin
    // power-up: reset over three rising edges, the outputs unknown before the first
    rst = 1'b1;
    u = '0;
    #1;
    repeat (3) quarter_after_fall();
    rst = 1'b0;
    foreach (levels[i]) dc(levels[i], 24);
    sine(256);
    repeat (2) next_word();
    // a one-cycle reset in the middle of a frame (over its 58th edge), then 4 words
    u = 17'(43691);
    do quarter_after_fall(); while (nedge % R != 57);
    rst = 1'b1;
    quarter_after_fall();
    rst = 1'b0;
    repeat (4) next_word();
    // a reset held over more than two frames, bits running, then 4 words
    quarter_after_fall();
    rst = 1'b1;
    repeat (300) quarter_after_fall();
    rst = 1'b0;
    repeat (4) next_word();
    repeat (3) quarter_after_fall();     // ends between edges, after the last check
    n_checks++;
    if (n_words < 500) fail($sformatf("only %0d words checked", n_words));
    $display("DECIM_TB words = %0d", n_words);
    $display("DECIM_TB checks = %0d", n_checks);
    $display("DECIM_TB signature = %08h", signature);
    $display("DECIM_TB failures = %0d", n_fail);
    $finish;
  end
endmodule
