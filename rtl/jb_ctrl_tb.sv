// jb_ctrl_tb: self-checking bench of the reset-hold state logic rtl/jb_ctrl.sv (Icarus, -g2012).
//
// Drives in = {porb, pd, test, clk} with the channel clock (384 kHz, T = 2604 ns) and checks the
// behaviour that the header of rtl/jb_ctrl.sv states, counting rising edges of the clock, never times:
//   - hold is high while porb is low or pd is high, at once (before the next rising edge);
//   - after the release of porb or pd, hold falls at the 35th rising edge (3 to synchronise,
//     32 counted), not one edge earlier or later;
//   - a TEST change, either direction, during or after the hold restarts the 32 counted cycles;
//   - a pd pulse mid-hold restarts everything;
//   - clk_en is high while the logic needs its clock and low once the hold has ended with TEST
//     settled.
// The logic's clock is clk AND clk_en, as in the channel (blocks/jb_clkgen.sp: ckg = ckp AND clk_en),
// so a clk_en that falls too early stops the logic and shows as a hold that never ends.
//
// Sampling: edge k is the k-th rising edge of clk after a stimulus; hold and clk_en "after edge k"
// are sampled at the falling edge that follows it. A stimulus lands a quarter period into phase 2
// (clk low: the next edge is edge 1) or into phase 1 (clk high: the outputs are also sampled at the
// falling edge before edge 1, "edge 0", which shows what happened at once, without a rising edge).
// Prints one line per check and ends with "JB_CTRL_TB PASS" or "JB_CTRL_TB FAIL <n> checks"; a
// failure ends the run with $fatal (non-zero exit).
`timescale 1ns / 1ps
module jb_ctrl_tb;
  localparam real T = 2604.0;  // ns: 384 kHz
  localparam int N = 48;       // longest watch, edges

  reg porb, pd, test;
  reg clk = 1'b0;
  wire [1:0] out;
  wire hold = out[0];
  wire clk_en = out[1];
  wire gclk = clk & clk_en;  // the logic's clock, gated as in the channel

  jb_ctrl dut (.in({porb, pd, test, gclk}), .out(out));

  always #(T / 2) clk = ~clk;

  // seen (h, e) and expected (xh, xe) hold and clk_en after edges 0..N; 1'bx = not sampled
  reg h[0:N], e[0:N], xh[0:N], xe[0:N];
  int n_checks = 0, n_fail = 0;

  // stimulus points: a quarter period into phase 2 (clk low) or phase 1 (clk high)
  task automatic in_phase2;
    @(negedge clk);
    #(T / 4);
  endtask
  task automatic in_phase1;
    @(posedge clk);
    #(T / 4);
  endtask

  // records hold and clk_en after each of the next n rising edges (and at edge 0 when clk is high)
  task automatic watch(input int n);
    for (int k = 0; k <= N; k++) begin
      h[k] = 1'bx;
      e[k] = 1'bx;
    end
    if (clk) begin
      @(negedge clk);
      h[0] = hold;
      e[0] = clk_en;
    end
    for (int k = 1; k <= n; k++) begin
      @(posedge clk);
      @(negedge clk);
      h[k] = hold;
      e[k] = clk_en;
    end
  endtask

  // expected: high after edges lo..hi-1 (and at edge 0 when from0), low elsewhere in 1..n
  task automatic expect_window(input bit of_hold, input int lo, input int hi, input int n,
                               input bit from0);
    for (int k = 0; k <= N; k++) begin
      reg v;
      v = (k > n || (k == 0 && !from0)) ? 1'bx : (k >= lo && k < hi);
      if (of_hold) xh[k] = v;
      else xe[k] = v;
    end
  endtask

  // "1..34 high, 35..40 low": runs of a recorded or expected trace
  function automatic string runs(input bit of_hold, input bit expected);
    string s = "";
    int k0 = -1;
    reg v0, v;
    for (int k = 0; k <= N + 1; k++) begin
      if (k <= N) v = of_hold ? (expected ? xh[k] : h[k]) : (expected ? xe[k] : e[k]);
      else v = 1'bx;
      if (k0 >= 0 && (k > N || v !== v0)) begin
        if (v0 !== 1'bx) begin
          if (s != "") s = $sformatf("%s, ", s);
          if (k0 == k - 1) s = $sformatf("%s%0d", s, k0);
          else s = $sformatf("%s%0d..%0d", s, k0, k - 1);
          if (v0 === 1'b1) s = $sformatf("%s high", s);
          else s = $sformatf("%s low", s);
        end
        k0 = -1;
      end
      if (k0 < 0 && k <= N) begin
        k0 = k;
        v0 = v;
      end
    end
    return s;
  endfunction

  task automatic report(input string name, input bit ok, input string detail);
    n_checks++;
    if (!ok) n_fail++;
    $display("JB_CTRL_TB CHECK %-42s %s  %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  // compares the recorded trace of hold or clk_en with the expected one, edge by edge
  task automatic compare(input string name, input bit of_hold);
    bit ok = 1;
    string what;
    for (int k = 0; k <= N; k++) begin
      reg x;
      x = of_hold ? xh[k] : xe[k];
      if (x !== 1'bx && (of_hold ? h[k] : e[k]) !== x) ok = 0;
    end
    if (of_hold) what = $sformatf("%s/hold", name);
    else what = $sformatf("%s/clk_en", name);
    if (ok) report(what, ok, $sformatf("after edges %s", runs(of_hold, 0)));
    else report(what, ok, $sformatf("expected %s; seen %s", runs(of_hold, 1), runs(of_hold, 0)));
  endtask

  // one window of hold and one of clk_en over n edges, then both checks
  task automatic check(input string name, input int n, input int hold_lo, input int hold_hi,
                       input int en_lo, input int en_hi, input bit from0);
    expect_window(1, hold_lo, hold_hi, n, from0);
    expect_window(0, en_lo, en_hi, n, from0);
    compare(name, 1);
    compare(name, 0);
  endtask

  localparam int W = 40;  // edges watched after a release or a TEST change: 35 and 5 more

  initial begin
    // 1. supply coming up: porb low, hold and clk_en high while the clock runs
    porb = 1'b0;
    pd = 1'b0;
    test = 1'b0;
    watch(6);
    check("porb_low", 6, 0, 99, 0, 99, 0);

    // 2. porb released in phase 2: hold falls at edge 35, and clk_en with it
    in_phase2;
    porb = 1'b1;
    watch(W);
    check("porb_release", W, 0, 35, 0, 35, 0);

    // 3. pd raised in phase 1 after the hold (the logic's clock stopped): hold and clk_en high at
    //    once, before any rising edge
    in_phase1;
    pd = 1'b1;
    watch(4);
    check("pd_high_at_once", 4, 0, 99, 0, 99, 1);

    // 4. pd released in phase 1: edge 0 before the first rising edge, hold still high at edge 20
    in_phase1;
    pd = 1'b0;
    watch(20);
    check("pd_release_first_20", 20, 0, 99, 0, 99, 1);

    // 5. a pd pulse mid-hold (at edge 21 of that hold) restarts everything: hold falls at edge 35
    //    after the pulse's release, not 14 edges later
    in_phase1;
    pd = 1'b1;
    watch(3);
    check("pd_pulse_mid_hold", 3, 0, 99, 0, 99, 1);
    in_phase2;
    pd = 1'b0;
    watch(W);
    check("pd_pulse_restart", W, 0, 35, 0, 35, 0);

    // 6. TEST rises in phase 2 after the hold: clk_en at once, the clock resumes; 2 edges through
    //    the synchroniser, the restart at edge 3, 32 counted: hold high after edges 3..34
    in_phase2;
    test = 1'b1;
    watch(W);
    check("test_rise_after_hold", W, 3, 35, 0, 35, 0);

    // 7. TEST falls in phase 1 after the hold: clk_en rises at once, and with clk high the logic's
    //    clock (clk AND clk_en) rises with it: that edge is the synchroniser's first, the restart
    //    comes at edge 2 and the hold, 32 counted, ends at edge 34
    in_phase1;
    test = 1'b0;
    watch(W);
    check("test_fall_after_hold_phase1", W, 2, 34, 0, 34, 1);

    // 8. porb drops in phase 1 after the hold: hold and clk_en high at once; TEST rises while porb
    //    is low; porb released with TEST high: the count starts over from the release
    in_phase1;
    porb = 1'b0;
    watch(3);
    check("porb_low_at_once", 3, 0, 99, 0, 99, 1);
    in_phase2;
    test = 1'b1;
    watch(2);
    check("test_while_porb_low", 2, 0, 99, 0, 99, 0);
    in_phase2;
    porb = 1'b1;
    watch(20);
    check("porb_release_test_high_first_20", 20, 0, 99, 0, 99, 0);

    // 9. TEST falls in phase 2 mid-hold (edge 21): the count restarts, hold falls at edge 35
    //    after the change
    in_phase2;
    test = 1'b0;
    watch(W);
    check("test_fall_mid_hold", W, 0, 35, 0, 35, 0);

    // 10. TEST rises in phase 2 after the hold (a hold from edge 3), then falls in phase 1 mid-hold
    //     (after edge 10): hold falls at edge 35 after the fall
    in_phase2;
    test = 1'b1;
    watch(10);
    check("test_rise_after_hold_first_10", 10, 3, 99, 0, 99, 0);
    in_phase1;
    test = 1'b0;
    watch(W);
    check("test_fall_mid_hold_phase1", W, 0, 35, 0, 35, 1);

    // 11. a TEST pulse mid-hold that spans one rising edge (up in phase 2, down a quarter period
    //     after edge 1): the synchroniser passes it on, the count restarts at edges 3 (TEST high)
    //     and 4 (TEST low again), and hold falls at edge 36
    in_phase1;
    pd = 1'b1;
    watch(1);
    in_phase2;
    pd = 1'b0;
    watch(10);
    check("pd_release_first_10", 10, 0, 99, 0, 99, 0);
    in_phase2;
    test = 1'b1;
    fork
      watch(W);
      begin
        in_phase1;
        test = 1'b0;
      end
    join
    check("test_pulse_mid_hold", W, 0, 36, 0, 36, 0);

    // 12. the same TEST pulse after the hold, with the logic's clock stopped: clk_en rises with
    //     TEST and the synchroniser's first stage takes the pulse at edge 1; the logic still needs
    //     its clock to pass it on, so it must restart the hold as with the clock running (11):
    //     hold high after edges 3..35, clk_en high until the hold ends
    in_phase2;
    test = 1'b1;
    fork
      watch(W);
      begin
        in_phase1;
        test = 1'b0;
      end
    join
    check("test_pulse_after_hold", W, 3, 36, 0, 36, 0);

    if (n_fail == 0) begin
      $display("JB_CTRL_TB PASS");
      $finish;
    end
    $display("JB_CTRL_TB FAIL %0d checks", n_fail);
    $fatal(1, "jb_ctrl_tb: %0d of %0d checks failed", n_fail, n_checks);
  end
endmodule
